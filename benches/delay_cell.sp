delay_cell bench
* ============================================================================
* delay_cell.sp    AC, level and linearity bench of one delay section
* ============================================================================

.include ../spice/delay_cell.sp
.include ../spice/line_common.sp

.param vsupply = {vdd}
.param vcm     = {0.694*vdd}
.param vdiff   = 0

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vdd      vdd    0      {vsupply}
vddl     vddl   0      {vsupply}
iref     vdd    iref   20u
xbias    iref   gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+        ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd 0 bias

* ----------------------------------------------------------------------------
* Line input through 50 ohm per side
* ----------------------------------------------------------------------------
vinp     srcdp  0      dc {vcm+vdiff/2} ac 0.5
vinn     srcdn  0      dc {vcm-vdiff/2} ac -0.5
vsinp    srcp   srcdp  dc 0 sin(0 0 1e9)
vsinn    srcn   srcdn  dc 0 sin(0 0 1e9)
rsp      srcp   inp    50
rsn      srcn   inn    50

* ----------------------------------------------------------------------------
* Line, code set by the search below
* ----------------------------------------------------------------------------
* Section 2 is judged, because it is driven and loaded as a section inside
* the line. Section 1 gives the linearity, as its input comes from the bench.
vd4      dly4   0      0
vd3      dly3   0      0
vd2      dly2   0      0
vd1      dly1   0      0
vd0      dly0   0      0
* The sections are instantiated here rather than as the line, because the
* line is a drawn cell and its devices lose their names when extracted.
xcell1   inp  inn  t1p  t1n  filter1p  filter1n  dly4 dly3 dly2 dly1 dly0
+        ir0  ir0  ftop   vddl  0  delay_cell
xcell2   t1p  t1n  t2p  t2n  filter2p  filter2n  dly4 dly3 dly2 dly1 dly0
+        ir0  ir0  ftop   vddl  0  delay_cell
xcell3   t2p  t2n  t3p  t3n  filter3p  filter3n  dly4 dly3 dly2 dly1 dly0
+        ir0  ir0  ftop   vddl  0  delay_cell
xcell4   t3p  t3n  t4p  t4n  filter4p  filter4n  dly4 dly3 dly2 dly1 dly0
+        ir0  ir0  ftop   vddl  0  delay_cell
xcommon  filter1p  filter1n  t4p  t4n  ftop   ir0  vddl  0  line_common

* ----------------------------------------------------------------------------
* Five tap transconductors into the summer
* ----------------------------------------------------------------------------
vwon     won    0      {vsupply}
xtap0    inp  inn  sump sumn 0 won 0 0 0 0 gm1 vdd 0 tap_gm  size={tap0_size}
xtap1    t1p  t1n  sump sumn 0 won 0 0 0 0 gm2 vdd 0 tap_gm  size={tap1_size}
xtap2    t2p  t2n  sump sumn 0 won 0 0 0 0 gm3 vdd 0 tap_gm  size={tap2_size}
xtap3    t3p  t3n  sump sumn 0 won 0 0 0 0 gm4 vdd 0 tap_gm  size={tap3_size}
xtap4    t4p  t4n  sump sumn 0 won 0 0 0 0 gm5 vdd 0 tap_gm  size={tap4_size}
xsum     sump sumn vdd 0 summer

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw0p     inp    0      10f
cw0n     inn    0      10f
cw1p     t1p    0      10f
cw1n     t1n    0      10f
cw2p     t2p    0      10f
cw2n     t2n    0      10f
cw3p     t3p    0      10f
cw3n     t3n    0      10f
cw4p     t4p    0      10f
cw4n     t4n    0      10f
cwsp     sump   0      20f
cwsn     sumn   0      20f

.control
set num_threads=1
* Keep the operating point of each AC analysis as a plot of its own, so that
* the levels and headroom are read there rather than solved again.
option keepopinfo
let vsup = @vdd[dc]
set vs = "$&vsup"
let vmid = 0.694*vsup
set vm = "$&vmid"

* ----------------------------------------------------------------------------
* Code nearest 375 ps of group delay at 100 MHz
* ----------------------------------------------------------------------------
set code = 0
set step = 16
dowhile $step > 0
  let trial = $code + $step
  let b4 = floor(trial/16)
  let b3 = floor(trial/8)-2*floor(trial/16)
  let b2 = floor(trial/4)-2*floor(trial/8)
  let b1 = floor(trial/2)-2*floor(trial/4)
  let b0 = trial-2*floor(trial/2)
  alter vd4 dc = b4*$vs
  alter vd3 dc = b3*$vs
  alter vd2 dc = b2*$vs
  alter vd1 dc = b1*$vs
  alter vd0 dc = b0*$vs
  set trialv = "$&trial"
  ac lin 3 9e7 1.1e8
  let h2 = (v(t2p)-v(t2n))/(v(t1p)-v(t1n))
  let gd = -deriv(cph(h2))/(2*pi)
  let below = (gd[1] lt 375e-12) and ($trialv lt 31.5)
  if below
    set code = $trialv
  end
  let half = floor($step/2)
  set step = "$&half"
end
let trial = $code
let b4 = floor(trial/16)
let b3 = floor(trial/8)-2*floor(trial/16)
let b2 = floor(trial/4)-2*floor(trial/8)
let b1 = floor(trial/2)-2*floor(trial/4)
let b0 = trial-2*floor(trial/2)
alter vd4 dc = b4*$vs
alter vd3 dc = b3*$vs
alter vd2 dc = b2*$vs
alter vd1 dc = b1*$vs
alter vd0 dc = b0*$vs

* ----------------------------------------------------------------------------
* Corner temperature, then both ends
* ----------------------------------------------------------------------------
set gmaxall = -100
set gminall = 100
set lvlall = 0
set cmall = 0
set compall = -100
set roomall = 1000
foreach index 0 1 2
  set tc = corner
  if $index = 1
    set tc = cold
    option temp=-40
  end
  if $index = 2
    set tc = hot
    option temp=105
  end

  alter vinp dc = $vm
  alter vinn dc = $vm
  ac lin 3 0.9e7 1.1e7
  setplot previous
  let incm = (v(inp)+v(inn))/2
  let e1 = (v(filter1p)+v(filter1n))/2 - incm
  let e2 = (v(filter2p)+v(filter2n))/2 - (v(t1p)+v(t1n))/2
  let e3 = (v(filter3p)+v(filter3n))/2 - (v(t2p)+v(t2n))/2
  let e4 = (v(filter4p)+v(filter4n))/2 - (v(t3p)+v(t3n))/2
  let lvl = e1
  if abs(e2) gt abs(lvl)
    let lvl = e2
  end
  if abs(e3) gt abs(lvl)
    let lvl = e3
  end
  if abs(e4) gt abs(lvl)
    let lvl = e4
  end
  let lvlmv = 1000*lvl
  let flt = (v(filter1p)+v(filter1n))/2
  let ocm = (v(t2p)+v(t2n))/2
  let ocmerr = 1000*(ocm - 0.694*v(vdd))
  let cur = -1000*i(vddl)/4
  let linecur = -1000*i(vddl)
  set lvl_$tc = "$&lvlmv"
  set incm_$tc = "$&incm"
  set flt_$tc = "$&flt"
  set ocm_$tc = "$&ocm"
  set ocmerr_$tc = "$&ocmerr"
  set cur_$tc = "$&cur"
  set linecur_$tc = "$&linecur"
  if abs(lvlmv) gt abs($lvlall)
    set lvlall = "$&lvlmv"
  end
  if abs(ocmerr) gt abs($cmall)
    set cmall = "$&ocmerr"
  end

  * Least Vds - Vdsat of the tails and current sources of section 2
  let vds = vector(9)
  let vds[0] = abs(@m.xcell2.xt1p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell2.xt1p.msky130_fd_pr__nfet_01v8[vdsat])
  let vds[1] = abs(@m.xcell2.xt1n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell2.xt1n.msky130_fd_pr__nfet_01v8[vdsat])
  let vds[2] = abs(@m.xcell2.xtg1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell2.xtg1.msky130_fd_pr__nfet_01v8[vdsat])
  let vds[3] = abs(@m.xcell2.xtg2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell2.xtg2.msky130_fd_pr__nfet_01v8[vdsat])
  let vds[4] = abs(@m.xcell2.xtoa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell2.xtoa.msky130_fd_pr__nfet_01v8[vdsat])
  let vds[5] = abs(@m.xcell2.xtof.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell2.xtof.msky130_fd_pr__nfet_01v8[vdsat])
  let vds[6] = abs(@m.xcommon.xpa.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcommon.xpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vds[7] = abs(@m.xcell2.xlp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcell2.xlp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vds[8] = abs(@m.xcommon.xst.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcommon.xst.msky130_fd_pr__nfet_01v8[vdsat])
  let room = 1000*vecmin(vds)
  set room_$tc = "$&room"
  if room lt $roomall
    set roomall = "$&room"
  end
  setplot next

  let h2 = (v(t2p)-v(t2n))/(v(t1p)-v(t1n))
  let gd = -deriv(cph(h2))/(2*pi)
  let gdc = 1e12*gd[1]
  let gdcv = db(h2[1])
  set gdc_$tc = "$&gdc"
  set gain_$tc = "$&gdcv"
  ac lin 3 0.99e9 1.01e9
  let h2 = (v(t2p)-v(t2n))/(v(t1p)-v(t1n))
  let gd = -deriv(cph(h2))/(2*pi)
  let g1g = 1e12*gd[1]
  set g1g_$tc = "$&g1g"
  ac dec 20 1e6 1.2e9
  let h2 = (v(t2p)-v(t2n))/(v(t1p)-v(t1n))
  let g2 = db(h2)
  let gmx = vecmax(g2)
  let gmn = vecmin(g2)
  set gmax_$tc = "$&gmx"
  set gmin_$tc = "$&gmn"
  if gmx gt $gmaxall
    set gmaxall = "$&gmx"
  end
  if gmn lt $gminall
    set gminall = "$&gmn"
  end

  let vp = $vm + 0.005
  let vn = $vm - 0.005
  set vpv = "$&vp"
  set vnv = "$&vn"
  alter vinp dc = $vpv
  alter vinn dc = $vnv
  op
  let small = v(t1p)-v(t1n)
  set smallp = "$&small"
  alter vinp dc = $vnv
  alter vinn dc = $vpv
  op
  let small = $smallp - (v(t1p)-v(t1n))
  set smallv = "$&small"
  let vp = $vm + 0.125
  let vn = $vm - 0.125
  set vpv = "$&vp"
  set vnv = "$&vn"
  alter vinp dc = $vpv
  alter vinn dc = $vnv
  op
  let large = v(t1p)-v(t1n)
  set largep = "$&large"
  alter vinp dc = $vnv
  alter vinn dc = $vpv
  op
  let large = $largep - (v(t1p)-v(t1n))
  let comp = 100*(1 - (large/0.5)/($smallv/0.02))
  set compdc_$tc = "$&comp"
  set compdcv = "$&comp"

  * Compression at 1 GHz, from the last cycle of +-10 mV and +-250 mV
  alter vinp dc = $vm
  alter vinn dc = $vm
  alter @vsinp[sin] = [ 0 0.005 1e9 ]
  alter @vsinn[sin] = [ 0 -0.005 1e9 ]
  tran 5p 4n 0 20p
  let x1 = v(t1p)-v(t1n)
  meas tran smallpp pp x1 from=3n to=4n
  set smallv1g = "$&smallpp"
  alter @vsinp[sin] = [ 0 0.125 1e9 ]
  alter @vsinn[sin] = [ 0 -0.125 1e9 ]
  tran 5p 4n 0 20p
  let x1 = v(t1p)-v(t1n)
  meas tran largepp pp x1 from=3n to=4n
  alter @vsinp[sin] = [ 0 0 1e9 ]
  alter @vsinn[sin] = [ 0 0 1e9 ]
  let comp1g = 100*(1 - (largepp/0.5)/($smallv1g/0.02))
  set comp1g_$tc = "$&comp1g"
  let compw = comp1g
  if $compdcv gt comp1g
    let compw = $compdcv
  end
  set comp_$tc = "$&compw"
  if compw gt $compall
    set compall = "$&compw"
  end
end
option temp=25

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "delay_code = $code"
echo "gain_max_db = $gmaxall"
echo "gain_min_db = $gminall"
echo "gain_dc_db = $gain_corner"
echo "gain_corner_max_db = $gmax_corner"
echo "gain_corner_min_db = $gmin_corner"
echo "gain_cold_db = $gain_cold"
echo "gain_hot_db = $gain_hot"
echo "gain_cold_max_db = $gmax_cold"
echo "gain_cold_min_db = $gmin_cold"
echo "gain_hot_max_db = $gmax_hot"
echo "gain_hot_min_db = $gmin_hot"
echo "group_delay_dc_ps = $gdc_corner"
echo "group_delay_1g_ps = $g1g_corner"
echo "group_delay_cold_dc_ps = $gdc_cold"
echo "group_delay_cold_1g_ps = $g1g_cold"
echo "group_delay_hot_dc_ps = $gdc_hot"
echo "group_delay_hot_1g_ps = $g1g_hot"
echo "input_cm_v = $incm_corner"
echo "filtered_level_v = $flt_corner"
echo "filtered_level_error_mv = $lvlall"
echo "filtered_level_error_corner_mv = $lvl_corner"
echo "filtered_level_error_cold_mv = $lvl_cold"
echo "filtered_level_error_hot_mv = $lvl_hot"
echo "input_cm_cold_v = $incm_cold"
echo "filtered_level_cold_v = $flt_cold"
echo "input_cm_hot_v = $incm_hot"
echo "filtered_level_hot_v = $flt_hot"
echo "output_cm_v = $ocm_corner"
echo "output_cm_error_mv = $cmall"
echo "compression_pct = $compall"
echo "compression_corner_pct = $comp_corner"
echo "compression_cold_pct = $comp_cold"
echo "compression_hot_pct = $comp_hot"
echo "compression_dc_pct = $compdc_corner"
echo "compression_1g_pct = $comp1g_corner"
echo "compression_1g_cold_pct = $comp1g_cold"
echo "compression_1g_hot_pct = $comp1g_hot"
echo "tail_headroom_mv = $roomall"
echo "tail_headroom_corner_mv = $room_corner"
echo "tail_headroom_cold_mv = $room_cold"
echo "tail_headroom_hot_mv = $room_hot"
echo "current_ma = $cur_corner"
echo "line_current_ma = $linecur_corner"
.endc
.end
