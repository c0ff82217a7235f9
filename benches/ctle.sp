ctle bench
* ============================================================================
* ctle.sp    Bench of the CTLE behind pads and termination
* ============================================================================

.param vsupply = {vdd}
.param vsource = {9/13*vdd}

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
* First delay cell and tap 0, 60 fF per side, until their netlists exist
cloadp   outp   0      60f
cloadn   outn   0      60f
cwirep   outp   0      10f
cwiren   outn   0      10f
cwirei   inp    0      10f
cwirein  inn    0      10f
cwireb   ibias  0      10f
cwirec   ibcm   0      10f

* ----------------------------------------------------------------------------
* Unused bias outputs
* ----------------------------------------------------------------------------
xgd1     gm1    gm1    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd2     gm2    gm2    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd3     gm3    gm3    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd4     gm4    gm4    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd5     gm5    gm5    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd6     gm6    gm6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd7     gm7    gm7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd8     gm8    gm8    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd9     gm9    gm9    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd10    gm10   gm10   0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd11    gm11   gm11   0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xid1     ir1    ir1    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid2     ir2    ir2    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid3     ir3    ir3    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid4     ir4    ir4    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid5     ir5    ir5    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid6     ir6    ir6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid7     ir7    ir7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let cmv = (v(outp) + v(outn))/2
let cmerr = (cmv - 0.694*v(vddc))*1000
let supply = -i(vddctle)*1e3
echo "output_cm_v = $&cmv"
echo "output_cm_error_mv = $&cmerr"
echo "supply_current_ma = $&supply"
ac dec 40 1meg 10g
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdc = gain[0]
set gdc = "$&gdc"
let best = 0
let k = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  let k = k + 1
end
let fpeakghz = real(frequency[best])/1e9
set fpeakghz = "$&fpeakghz"
let gpeak = gain[best]
echo "dc_gain_db = $&gdc"
echo "peak_gain_db = $&gpeak"
ac lin 1 1g 1g
let g1g = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let boost = g1g - $gdc
echo "gain_1ghz_db = $&g1g"
echo "boost_db = $&boost"
echo "peak_frequency_ghz = $fpeakghz"

* compression at 250 mV at the CTLE input, source scaled from a small step
alter vsrcp dc = 0.005
alter vsrcn dc = 0.005
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let drive = 0.125*0.01/vi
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
alter vsrcp dc = -0.005
alter vsrcn dc = -0.005
op
let gainsmall = ($vosmall - (v(outp) - v(outn)))/($vismall - (v(inp) - v(inn)))
let comp = (1 - $gainlarge/gainsmall)*100
echo "compression_input_mv = $peakin"
echo "compression_pct = $&comp"
alter vsrcp dc = 0
alter vsrcn dc = 0

* the same with the input common mode at both ends of its 65 mV window
op
let cmlow = v(srccm) - 0.065
set cmlow = "$&cmlow"
let cmhigh = v(srccm) + 0.065
set cmhigh = "$&cmhigh"
let cmnominal = v(srccm)
set cmnominal = "$&cmnominal"
alter vcmsrc dc = $cmlow
alter vsrcp dc = 0.005
alter vsrcn dc = 0.005
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let drive = 0.125*0.01/vi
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
alter vsrcp dc = -0.005
alter vsrcn dc = -0.005
op
let gainsmall = ($vosmall - (v(outp) - v(outn)))/($vismall - (v(inp) - v(inn)))
let comp = (1 - $gainlarge/gainsmall)*100
echo "compression_pct_low_cm = $&comp"
alter vsrcp dc = 0
alter vsrcn dc = 0

alter vcmsrc dc = $cmhigh
alter vsrcp dc = 0.005
alter vsrcn dc = 0.005
op
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
let drive = 0.125*0.01/vi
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
alter vsrcp dc = -0.005
alter vsrcn dc = -0.005
op
let gainsmall = ($vosmall - (v(outp) - v(outn)))/($vismall - (v(inp) - v(inn)))
let comp = (1 - $gainlarge/gainsmall)*100
echo "compression_pct_high_cm = $&comp"
alter vsrcp dc = 0
alter vsrcn dc = 0

alter vcmsrc dc = $cmnominal

* step through pads and termination, 400 mV differential, 80 ps 20-80 percent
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

* cold end
option temp=-40
op
let cmv = (v(outp) + v(outn))/2
let cmerr = (cmv - 0.694*v(vddc))*1000
let supply = -i(vddctle)*1e3
echo "output_cm_v_cold = $&cmv"
echo "output_cm_error_mv_cold = $&cmerr"
echo "supply_current_ma_cold = $&supply"
ac dec 40 1meg 10g
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdc = gain[0]
set gdc = "$&gdc"
let best = 0
let k = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  let k = k + 1
end
let fpeakghz = real(frequency[best])/1e9
set fpeakghz = "$&fpeakghz"
let gpeak = gain[best]
echo "dc_gain_db_cold = $&gdc"
echo "peak_gain_db_cold = $&gpeak"
ac lin 1 1g 1g
let g1g = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let boost = g1g - $gdc
echo "gain_1ghz_db_cold = $&g1g"
echo "boost_db_cold = $&boost"
echo "peak_frequency_ghz_cold = $fpeakghz"

* hot end
option temp=105
op
let cmv = (v(outp) + v(outn))/2
let cmerr = (cmv - 0.694*v(vddc))*1000
let supply = -i(vddctle)*1e3
echo "output_cm_v_hot = $&cmv"
echo "output_cm_error_mv_hot = $&cmerr"
echo "supply_current_ma_hot = $&supply"
ac dec 40 1meg 10g
let gain = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdc = gain[0]
set gdc = "$&gdc"
let best = 0
let k = 0
while k < length(gain)
  if gain[k] > gain[best]
    let best = k
  end
  let k = k + 1
end
let fpeakghz = real(frequency[best])/1e9
set fpeakghz = "$&fpeakghz"
let gpeak = gain[best]
echo "dc_gain_db_hot = $&gdc"
echo "peak_gain_db_hot = $&gpeak"
ac lin 1 1g 1g
let g1g = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let boost = g1g - $gdc
echo "gain_1ghz_db_hot = $&g1g"
echo "boost_db_hot = $&boost"
echo "peak_frequency_ghz_hot = $fpeakghz"
.endc
.end
