ctle bench
* ============================================================================
* ctle.sp    Bench of the CTLE behind pads and termination
* ============================================================================

.param vsupply = {vdd}
.param vsource = {9/13*vdd}

.include ../spice/delay_line.sp
.include channel.sp

vdd      vdd    0      {vsupply}
vddctle  vddc   0      {vsupply}
iref     vdd    iref   20u

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* The source sits at the divider's level, so that no DC flows in the 50 ohm.
vcmsrc   srccm  0      {vsource}
vsrcp    srcp   srccm  dc 0 ac 0.5 pulse(-0.2 0.2 1n 133p 133p 1.9n 4n)
vsrcn    srccm  srcn   dc 0 ac 0.5 pulse(-0.2 0.2 1n 133p 133p 1.9n 4n)
rsrcp    srcp   padp   50
rsrcn    srcn   padn   50

* ----------------------------------------------------------------------------
* Pads, termination, CTLE
* ----------------------------------------------------------------------------
xpadp    padp   inp    vddc   0      pad_esd
xpadn    padn   inn    vddc   0      pad_esd
xterm    inp    inn    vcm    vddc   0      term
xctle    inp    inn    outp   outn   ibcm   ibias  vddc   0      ctle
xbias    iref   ibias  gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+        ibcm   ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd 0 bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The delay line's first cell and tap 0 at code 0, as in the lane
vdly4    dly4   0      0
vdly3    dly3   0      {vsupply}
vdly2    dly2   0      0
vdly1    dly1   0      0
vdly0    dly0   0      0
xline    outp   outn   t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1 dly0
+        ir1    gm1    vdd    0      delay_line
xtap0    outp   outn   sump   sumn   0 0 0 0 0 0    gm2    vdd    0      tap_gm  size={tap0_size}
xsummer  sump   sumn   vdd    0      summer
cwirep   outp   0      15f
cwiren   outn   0      15f
cwirei   inp    0      10f
cwirein  inn    0      10f
cwireb   ibias  0      10f
cwirec   ibcm   0      10f

* ----------------------------------------------------------------------------
* PRBS path
* ----------------------------------------------------------------------------
* A second copy sits behind the channel on its own supply, so that the
* supply current printed above stays the CTLE's. The photoreceiver sends
* Gray-coded PRBS7 at 400 mVppd into 100 ohm with 80 ps edges, and idles at
* the mid level until 2 ns as the lane's source does.
vddprbs  vddb   0      {vsupply}
vprbsp   prbsp  0      pwl(
+ 0.000p 0.900000 1933.333p 0.900000 2066.667p 0.700000 3433.333p 0.700000 3566.667p 1.100000 3933.333p 1.100000
+ 4066.667p 0.700000 4933.333p 0.700000 5066.667p 0.966667 5433.333p 0.966667 5566.667p 0.700000 6433.333p 0.700000
+ 6566.667p 1.100000 7433.333p 1.100000 7566.667p 0.700000 7933.333p 0.700000 8066.667p 0.966667 8933.333p 0.966667
+ 9066.667p 0.700000 9433.333p 0.700000 9566.667p 1.100000 9933.333p 1.100000 10066.667p 0.700000 10433.333p 0.700000
+ 10566.667p 1.100000 10933.333p 1.100000 11066.667p 0.966667 11433.333p 0.966667 11566.667p 0.700000 11933.333p 0.700000
+ 12066.667p 0.966667 12433.333p 0.966667 12566.667p 1.100000 13933.333p 1.100000 14066.667p 0.833333 14433.333p 0.833333
+ 14566.667p 0.966667 15433.333p 0.966667 15566.667p 0.833333 15933.333p 0.833333 16066.667p 0.700000 16933.333p 0.700000
+ 17066.667p 0.966667 17433.333p 0.966667 17566.667p 1.100000 17933.333p 1.100000 18066.667p 0.700000 18433.333p 0.700000
+ 18566.667p 1.100000 18933.333p 1.100000 19066.667p 0.833333 19433.333p 0.833333 19566.667p 0.700000 19933.333p 0.700000
+ 20066.667p 0.966667 20433.333p 0.966667 20566.667p 0.833333 20933.333p 0.833333 21066.667p 1.100000 21933.333p 1.100000
+ 22066.667p 0.966667 22433.333p 0.966667 22566.667p 0.833333 22933.333p 0.833333 23066.667p 0.966667 23433.333p 0.966667
+ 23566.667p 1.100000 23933.333p 1.100000 24066.667p 0.966667 24433.333p 0.966667 24566.667p 0.700000 24933.333p 0.700000
+ 25066.667p 0.833333 25433.333p 0.833333 25566.667p 1.100000 26433.333p 1.100000 26566.667p 0.833333 27433.333p 0.833333
+ 27566.667p 0.966667 27933.333p 0.966667 28066.667p 0.833333 28433.333p 0.833333 28566.667p 0.966667 28933.333p 0.966667
+ 29066.667p 0.700000 29433.333p 0.700000 29566.667p 0.966667 29933.333p 0.966667 30066.667p 0.700000 30433.333p 0.700000
+ 30566.667p 1.100000 31933.333p 1.100000 32066.667p 0.966667 33433.333p 0.966667 33566.667p 1.100000 33933.333p 1.100000
+ 34066.667p 0.700000 34933.333p 0.700000 35066.667p 0.833333 35433.333p 0.833333 35566.667p 0.700000 36433.333p 0.700000
+ 36566.667p 0.833333 36933.333p 0.833333 37066.667p 1.100000 37433.333p 1.100000 37566.667p 0.700000 37933.333p 0.700000
+ 38066.667p 0.833333 38933.333p 0.833333 39066.667p 0.700000 39433.333p 0.700000 39566.667p 0.833333 39933.333p 0.833333
+ 40066.667p 0.966667 40433.333p 0.966667 40566.667p 1.100000 40933.333p 1.100000 41066.667p 0.833333 41433.333p 0.833333
+ 41566.667p 0.700000 41933.333p 0.700000 42066.667p 0.833333 42933.333p 0.833333 43066.667p 1.100000 43433.333p 1.100000
+ 43566.667p 0.833333 43933.333p 0.833333 44066.667p 0.966667 44433.333p 0.966667 44566.667p 0.833333 45433.333p 0.833333
+ 45566.667p 0.700000 45933.333p 0.700000 46066.667p 0.966667 46933.333p 0.966667 47066.667p 1.100000 47933.333p 1.100000
+ 48066.667p 0.700000 48433.333p 0.700000 48566.667p 0.833333 48933.333p 0.833333 49066.667p 0.966667 49433.333p 0.966667
+ 49566.667p 0.700000 49933.333p 0.700000 50066.667p 0.833333 50433.333p 0.833333 50566.667p 0.700000 50933.333p 0.700000
+ 51066.667p 1.100000 51433.333p 1.100000 51566.667p 0.833333 51933.333p 0.833333 52066.667p 1.100000 52433.333p 1.100000
+ 52566.667p 0.966667 52933.333p 0.966667 53066.667p 0.833333 53933.333p 0.833333 54066.667p 1.100000 54433.333p 1.100000
+ 54566.667p 0.966667 55433.333p 0.966667 55566.667p 0.833333 55933.333p 0.833333 56066.667p 1.100000 56433.333p 1.100000
+ 56566.667p 0.700000 56933.333p 0.700000 57066.667p 0.966667 57433.333p 0.966667 57566.667p 0.833333 57933.333p 0.833333
+ 58066.667p 0.700000 58433.333p 0.700000 58566.667p 1.100000 58933.333p 1.100000 59066.667p 0.966667 59433.333p 0.966667
+ 59566.667p 1.100000 59933.333p 1.100000 60066.667p 0.966667 60433.333p 0.966667 60566.667p 1.100000 60933.333p 1.100000
+ 61066.667p 0.833333 61433.333p 0.833333 61566.667p 1.100000 61933.333p 1.100000 62066.667p 0.833333 63933.333p 0.833333
+ 64066.667p 0.966667 65433.333p 0.966667 65566.667p 0.700000 66933.333p 0.700000 67066.667p 1.100000 67433.333p 1.100000
+ 67566.667p 0.700000 68433.333p 0.700000 68566.667p 0.966667 68933.333p 0.966667 69066.667p 0.700000 69933.333p 0.700000
+ 70066.667p 1.100000 70933.333p 1.100000 71066.667p 0.700000 71433.333p 0.700000 71566.667p 0.966667 72433.333p 0.966667
+ 72566.667p 0.700000 72933.333p 0.700000 73066.667p 1.100000 73433.333p 1.100000 73566.667p 0.700000 73933.333p 0.700000
+ 74066.667p 1.100000 74433.333p 1.100000 74566.667p 0.966667 74933.333p 0.966667 75066.667p 0.700000 75433.333p 0.700000
+ 75566.667p 0.966667 75933.333p 0.966667 76066.667p 1.100000 77433.333p 1.100000 77566.667p 0.833333 77933.333p 0.833333
+ 78066.667p 0.966667 78933.333p 0.966667 79066.667p 0.833333 79433.333p 0.833333 79566.667p 0.700000 80433.333p 0.700000
+ 80566.667p 0.966667 80933.333p 0.966667 81066.667p 1.100000 81433.333p 1.100000 81566.667p 0.700000
+ )
vprbsn   prbsn  0      pwl(
+ 0.000p 0.900000 1933.333p 0.900000 2066.667p 1.100000 3433.333p 1.100000 3566.667p 0.700000 3933.333p 0.700000
+ 4066.667p 1.100000 4933.333p 1.100000 5066.667p 0.833333 5433.333p 0.833333 5566.667p 1.100000 6433.333p 1.100000
+ 6566.667p 0.700000 7433.333p 0.700000 7566.667p 1.100000 7933.333p 1.100000 8066.667p 0.833333 8933.333p 0.833333
+ 9066.667p 1.100000 9433.333p 1.100000 9566.667p 0.700000 9933.333p 0.700000 10066.667p 1.100000 10433.333p 1.100000
+ 10566.667p 0.700000 10933.333p 0.700000 11066.667p 0.833333 11433.333p 0.833333 11566.667p 1.100000 11933.333p 1.100000
+ 12066.667p 0.833333 12433.333p 0.833333 12566.667p 0.700000 13933.333p 0.700000 14066.667p 0.966667 14433.333p 0.966667
+ 14566.667p 0.833333 15433.333p 0.833333 15566.667p 0.966667 15933.333p 0.966667 16066.667p 1.100000 16933.333p 1.100000
+ 17066.667p 0.833333 17433.333p 0.833333 17566.667p 0.700000 17933.333p 0.700000 18066.667p 1.100000 18433.333p 1.100000
+ 18566.667p 0.700000 18933.333p 0.700000 19066.667p 0.966667 19433.333p 0.966667 19566.667p 1.100000 19933.333p 1.100000
+ 20066.667p 0.833333 20433.333p 0.833333 20566.667p 0.966667 20933.333p 0.966667 21066.667p 0.700000 21933.333p 0.700000
+ 22066.667p 0.833333 22433.333p 0.833333 22566.667p 0.966667 22933.333p 0.966667 23066.667p 0.833333 23433.333p 0.833333
+ 23566.667p 0.700000 23933.333p 0.700000 24066.667p 0.833333 24433.333p 0.833333 24566.667p 1.100000 24933.333p 1.100000
+ 25066.667p 0.966667 25433.333p 0.966667 25566.667p 0.700000 26433.333p 0.700000 26566.667p 0.966667 27433.333p 0.966667
+ 27566.667p 0.833333 27933.333p 0.833333 28066.667p 0.966667 28433.333p 0.966667 28566.667p 0.833333 28933.333p 0.833333
+ 29066.667p 1.100000 29433.333p 1.100000 29566.667p 0.833333 29933.333p 0.833333 30066.667p 1.100000 30433.333p 1.100000
+ 30566.667p 0.700000 31933.333p 0.700000 32066.667p 0.833333 33433.333p 0.833333 33566.667p 0.700000 33933.333p 0.700000
+ 34066.667p 1.100000 34933.333p 1.100000 35066.667p 0.966667 35433.333p 0.966667 35566.667p 1.100000 36433.333p 1.100000
+ 36566.667p 0.966667 36933.333p 0.966667 37066.667p 0.700000 37433.333p 0.700000 37566.667p 1.100000 37933.333p 1.100000
+ 38066.667p 0.966667 38933.333p 0.966667 39066.667p 1.100000 39433.333p 1.100000 39566.667p 0.966667 39933.333p 0.966667
+ 40066.667p 0.833333 40433.333p 0.833333 40566.667p 0.700000 40933.333p 0.700000 41066.667p 0.966667 41433.333p 0.966667
+ 41566.667p 1.100000 41933.333p 1.100000 42066.667p 0.966667 42933.333p 0.966667 43066.667p 0.700000 43433.333p 0.700000
+ 43566.667p 0.966667 43933.333p 0.966667 44066.667p 0.833333 44433.333p 0.833333 44566.667p 0.966667 45433.333p 0.966667
+ 45566.667p 1.100000 45933.333p 1.100000 46066.667p 0.833333 46933.333p 0.833333 47066.667p 0.700000 47933.333p 0.700000
+ 48066.667p 1.100000 48433.333p 1.100000 48566.667p 0.966667 48933.333p 0.966667 49066.667p 0.833333 49433.333p 0.833333
+ 49566.667p 1.100000 49933.333p 1.100000 50066.667p 0.966667 50433.333p 0.966667 50566.667p 1.100000 50933.333p 1.100000
+ 51066.667p 0.700000 51433.333p 0.700000 51566.667p 0.966667 51933.333p 0.966667 52066.667p 0.700000 52433.333p 0.700000
+ 52566.667p 0.833333 52933.333p 0.833333 53066.667p 0.966667 53933.333p 0.966667 54066.667p 0.700000 54433.333p 0.700000
+ 54566.667p 0.833333 55433.333p 0.833333 55566.667p 0.966667 55933.333p 0.966667 56066.667p 0.700000 56433.333p 0.700000
+ 56566.667p 1.100000 56933.333p 1.100000 57066.667p 0.833333 57433.333p 0.833333 57566.667p 0.966667 57933.333p 0.966667
+ 58066.667p 1.100000 58433.333p 1.100000 58566.667p 0.700000 58933.333p 0.700000 59066.667p 0.833333 59433.333p 0.833333
+ 59566.667p 0.700000 59933.333p 0.700000 60066.667p 0.833333 60433.333p 0.833333 60566.667p 0.700000 60933.333p 0.700000
+ 61066.667p 0.966667 61433.333p 0.966667 61566.667p 0.700000 61933.333p 0.700000 62066.667p 0.966667 63933.333p 0.966667
+ 64066.667p 0.833333 65433.333p 0.833333 65566.667p 1.100000 66933.333p 1.100000 67066.667p 0.700000 67433.333p 0.700000
+ 67566.667p 1.100000 68433.333p 1.100000 68566.667p 0.833333 68933.333p 0.833333 69066.667p 1.100000 69933.333p 1.100000
+ 70066.667p 0.700000 70933.333p 0.700000 71066.667p 1.100000 71433.333p 1.100000 71566.667p 0.833333 72433.333p 0.833333
+ 72566.667p 1.100000 72933.333p 1.100000 73066.667p 0.700000 73433.333p 0.700000 73566.667p 1.100000 73933.333p 1.100000
+ 74066.667p 0.700000 74433.333p 0.700000 74566.667p 0.833333 74933.333p 0.833333 75066.667p 1.100000 75433.333p 1.100000
+ 75566.667p 0.833333 75933.333p 0.833333 76066.667p 0.700000 77433.333p 0.700000 77566.667p 0.966667 77933.333p 0.966667
+ 78066.667p 0.833333 78933.333p 0.833333 79066.667p 0.966667 79433.333p 0.966667 79566.667p 1.100000 80433.333p 1.100000
+ 80566.667p 0.833333 80933.333p 0.833333 81066.667p 0.700000 81433.333p 0.700000 81566.667p 1.100000
+ )
xchannel prbsp  prbsn  padbp  padbn  channel
xpadbp   padbp  inbp   vddb   0      pad_esd
xpadbn   padbn  inbn   vddb   0      pad_esd
xtermb   inbp   inbn   vcmb   vddb   0      term
xctleb   inbp   inbn   outbp  outbn  ir2    gm3    vddb   0      ctle
xlineb   outbp  outbn  u1p u1n u2p u2n u3p u3n u4p u4n dly4 dly3 dly2 dly1 dly0
+        ir3    gm4    vdd    0      delay_line
xtapb0   outbp  outbn  sumbp  sumbn  0 0 0 0 0 0    gm5    vdd    0      tap_gm  size={tap0_size}
xsummerb sumbp  sumbn  vdd    0      summer
cwirebp  outbp  0      15f
cwirebn  outbn  0      15f
cwireip  inbp   0      10f
cwirein2 inbn   0      10f

* ----------------------------------------------------------------------------
* Unused bias outputs
* ----------------------------------------------------------------------------
xgd6     gm6    gm6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd7     gm7    gm7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd8     gm8    gm8    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd9     gm9    gm9    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd10    gm10   gm10   0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd11    gm11   gm11   0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xid4     ir4    ir4    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid5     ir5    ir5    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid6     ir6    ir6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid7     ir7    ir7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
* Keep the operating point of each AC analysis as a plot of its own, so that
* the levels and currents are read there rather than solved again.
option keepopinfo
ac dec 40 1meg 10g
setplot previous
let cmv = (v(outp) + v(outn))/2
let cmerr = (cmv - 0.694*v(vddc))*1000
let supply = -i(vddctle)*1e3
echo "output_cm_v = $&cmv"
echo "output_cm_error_mv = $&cmerr"
echo "supply_current_ma = $&supply"
setplot next
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdc = gain[0]
set gdc = "$&gdc"
let best = 0
let near = 0
let k = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  if abs(real(frequency[k]) - 1e9) < abs(real(frequency[near]) - 1e9)
    let near = k
  end
  let k = k + 1
end
let fpeakghz = real(frequency[best])/1e9
set fpeakghz = "$&fpeakghz"
let gpeak = gain[best]
echo "dc_gain_db = $&gdc"
echo "peak_gain_db = $&gpeak"
* 1 GHz is a point of the sweep above, at 40 points a decade from 1 MHz
let g1g = gain[near]
let boost = g1g - $gdc
echo "gain_1ghz_db = $&g1g"
echo "boost_db = $&boost"
echo "peak_frequency_ghz = $fpeakghz"

* compression at 250 mV at the CTLE input, against a 25 mV step
* Tighten the tolerance for these operating points, because the default
* leaves about a millivolt of error on a node, a few percent of the step.
option reltol=1e-5 vntol=1e-8
alter vsrcp dc = 0.025
alter vsrcn dc = 0.025
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let drive = 0.125*0.05/vi
set vismall = "$&vi"
set vosmall = "$&vo"
set drive = "$&drive"
let negdrive = -drive
set negdrive = "$&negdrive"
alter vsrcp dc = $drive
alter vsrcn dc = $drive
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
set vilarge = "$&vi"
set volarge = "$&vo"
alter vsrcp dc = $negdrive
alter vsrcn dc = $negdrive
op
let swingin = $vilarge - (v(inp) - v(inn))
let gainlarge = ($volarge - (v(outp) - v(outn)))/swingin
let peakin = swingin/2*1000
set gainlarge = "$&gainlarge"
set peakin = "$&peakin"
alter vsrcp dc = -0.025
alter vsrcn dc = -0.025
op
let gainsmall = ($vosmall - (v(outp) - v(outn)))/($vismall - (v(inp) - v(inn)))
let comp = (1 - $gainlarge/gainsmall)*100
echo "compression_input_mv = $peakin"
echo "compression_pct = $&comp"
alter vsrcp dc = 0
alter vsrcn dc = 0

* the same with the input common mode at both ends of its 65 mV window
let cmsource = @vcmsrc[dc]
let cmlow = cmsource - 0.065
set cmlow = "$&cmlow"
let cmhigh = cmsource + 0.065
set cmhigh = "$&cmhigh"
let cmnominal = cmsource
set cmnominal = "$&cmnominal"
alter vcmsrc dc = $cmlow
alter vsrcp dc = 0.025
alter vsrcn dc = 0.025
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let drive = 0.125*0.05/vi
set vismall = "$&vi"
set vosmall = "$&vo"
set drive = "$&drive"
let negdrive = -drive
set negdrive = "$&negdrive"
alter vsrcp dc = $drive
alter vsrcn dc = $drive
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
set vilarge = "$&vi"
set volarge = "$&vo"
alter vsrcp dc = $negdrive
alter vsrcn dc = $negdrive
op
let swingin = $vilarge - (v(inp) - v(inn))
let gainlarge = ($volarge - (v(outp) - v(outn)))/swingin
let peakin = swingin/2*1000
set gainlarge = "$&gainlarge"
set peakin = "$&peakin"
alter vsrcp dc = -0.025
alter vsrcn dc = -0.025
op
let gainsmall = ($vosmall - (v(outp) - v(outn)))/($vismall - (v(inp) - v(inn)))
let comp = (1 - $gainlarge/gainsmall)*100
echo "compression_pct_low_cm = $&comp"
alter vsrcp dc = 0
alter vsrcn dc = 0

alter vcmsrc dc = $cmhigh
alter vsrcp dc = 0.025
alter vsrcn dc = 0.025
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let drive = 0.125*0.05/vi
set vismall = "$&vi"
set vosmall = "$&vo"
set drive = "$&drive"
let negdrive = -drive
set negdrive = "$&negdrive"
alter vsrcp dc = $drive
alter vsrcn dc = $drive
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
set vilarge = "$&vi"
set volarge = "$&vo"
alter vsrcp dc = $negdrive
alter vsrcn dc = $negdrive
op
let swingin = $vilarge - (v(inp) - v(inn))
let gainlarge = ($volarge - (v(outp) - v(outn)))/swingin
let peakin = swingin/2*1000
set gainlarge = "$&gainlarge"
set peakin = "$&peakin"
alter vsrcp dc = -0.025
alter vsrcn dc = -0.025
op
let gainsmall = ($vosmall - (v(outp) - v(outn)))/($vismall - (v(inp) - v(inn)))
let comp = (1 - $gainlarge/gainsmall)*100
echo "compression_pct_high_cm = $&comp"
alter vsrcp dc = 0
alter vsrcn dc = 0

alter vcmsrc dc = $cmnominal
option reltol=1e-3 vntol=1e-6

* step through pads and termination, 400 mV differential, 80 ps 20-80 percent
* Keep the default solver: under KLU the PRBS transient did not finish in
* 30 minutes at ff with 105 C, and at tt it was no faster (note 72)
tran 2p 4n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
let stephigh = mean(vout[1350,1450])
let steplow = mean(vout[350,450])
let stepmv = (stephigh - steplow)*1000
echo "output_step_mv = $&stepmv"
let lo20 = steplow + 0.2*(stephigh - steplow)
let hi80 = steplow + 0.8*(stephigh - steplow)
let k = 450
let k20 = 0
let k80 = 0
while k < 1350
  if k20 = 0
    if vout[k] > lo20
      let k20 = k
    end
  end
  if k80 = 0
    if vout[k] > hi80
      let k80 = k
    end
  end
  let k = k + 1
end
let riseps = (k80 - k20)*2
echo "output_rise_ps = $&riseps"

* PRBS peaks through the channel, after 24 symbols of settling, over 136 symbols
tran 5p 82n 0 20p
let vprbs = v(outbp) - v(outbn)
meas tran prbs_high max vprbs from=14n to=82n
meas tran prbs_low min vprbs from=14n to=82n
let peakmv = 1000*prbs_high
if -prbs_low gt prbs_high
  let peakmv = -1000*prbs_low
end
echo "output_peak_mv = $&peakmv"

* cold end
option temp=-40
ac dec 40 1meg 10g
setplot previous
let cmv = (v(outp) + v(outn))/2
let cmerr = (cmv - 0.694*v(vddc))*1000
let supply = -i(vddctle)*1e3
echo "output_cm_v_cold = $&cmv"
echo "output_cm_error_mv_cold = $&cmerr"
echo "supply_current_ma_cold = $&supply"
setplot next
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdc = gain[0]
set gdc = "$&gdc"
let best = 0
let near = 0
let k = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  if abs(real(frequency[k]) - 1e9) < abs(real(frequency[near]) - 1e9)
    let near = k
  end
  let k = k + 1
end
let fpeakghz = real(frequency[best])/1e9
set fpeakghz = "$&fpeakghz"
let gpeak = gain[best]
echo "dc_gain_db_cold = $&gdc"
echo "peak_gain_db_cold = $&gpeak"
let g1g = gain[near]
let boost = g1g - $gdc
echo "gain_1ghz_db_cold = $&g1g"
echo "boost_db_cold = $&boost"
echo "peak_frequency_ghz_cold = $fpeakghz"

* hot end
option temp=105
ac dec 40 1meg 10g
setplot previous
let cmv = (v(outp) + v(outn))/2
let cmerr = (cmv - 0.694*v(vddc))*1000
let supply = -i(vddctle)*1e3
echo "output_cm_v_hot = $&cmv"
echo "output_cm_error_mv_hot = $&cmerr"
echo "supply_current_ma_hot = $&supply"
setplot next
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdc = gain[0]
set gdc = "$&gdc"
let best = 0
let near = 0
let k = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  if abs(real(frequency[k]) - 1e9) < abs(real(frequency[near]) - 1e9)
    let near = k
  end
  let k = k + 1
end
let fpeakghz = real(frequency[best])/1e9
set fpeakghz = "$&fpeakghz"
let gpeak = gain[best]
echo "dc_gain_db_hot = $&gdc"
echo "peak_gain_db_hot = $&gpeak"
let g1g = gain[near]
let boost = g1g - $gdc
echo "gain_1ghz_db_hot = $&g1g"
echo "boost_db_hot = $&boost"
echo "peak_frequency_ghz_hot = $fpeakghz"
.endc
.end
