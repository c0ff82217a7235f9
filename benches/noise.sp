noise bench
* ============================================================================
* noise.sp    Integrated noise at the summing node
* ============================================================================

.include ../spice/delay_line.sp
.include ../spice/delay_cell.sp
.include ../spice/line_common.sp
.include channel.sp

.param vsupply = {vdd}
.param vmid    = 0.9

* ----------------------------------------------------------------------------
* Supply and bias, as the lane connects them
* ----------------------------------------------------------------------------
vdd      vdd    0      {vsupply}
iref     vdd    iref   20u
xbias    iref   gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+        ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd 0 bias
rspare0  ir4    0      10k
rspare1  ir5    0      10k
rspare2  ir6    0      10k
rspare3  ir7    0      10k
rspare4  gm8    0      10k
rspare5  gm9    0      10k
rspare6  gm10   0      10k
rspare7  gm11   0      10k
rspare8  ir2    0      10k
rspare9  ir3    0      10k

* ----------------------------------------------------------------------------
* Photoreceiver at the mid level, into the channel
* ----------------------------------------------------------------------------
* The channel reads only the difference of its inputs, so one floating
* source carries the whole signal and serves as the noise input.
vsrcn    srcn   0      {vmid}
vsrcd    srcp   srcn   dc 0 ac 1
xchannel srcp   srcn   padp   padn   channel

* ----------------------------------------------------------------------------
* Pads, termination and CTLE
* ----------------------------------------------------------------------------
xpadp    padp   corep  vdd    0      pad_esd
xpadn    padn   coren  vdd    0      pad_esd
xterm    corep  coren  vcm    vdd    0      term
xctle    corep  coren  inp    inn    ir0    gm0    vdd    0      ctle

* ----------------------------------------------------------------------------
* Line at code 9, the trim's code at tt in the CI run of commit 7478bdc
* ----------------------------------------------------------------------------
xline    inp inn t1p t1n t2p t2n t3p t3n t4p t4n 0 vdd 0 0 vdd
+        ir1 gm1 vdd 0 delay_line

* ----------------------------------------------------------------------------
* Taps at the weights -8, 31, -3, 1, 0 that the logic trains with the main
* tap on tap 1 on the tt pulses of that run
* ----------------------------------------------------------------------------
* Pins are sign first (vdd for a negative weight), then the magnitude from
* its most significant bit.
xtap0    inp  inn  sump sumn vdd 0   vdd 0   0   0   gm2 vdd 0 tap_gm  size={tap0_size}
xtap1    t1p  t1n  sump sumn 0   vdd vdd vdd vdd vdd gm3 vdd 0 tap_gm  size={tap1_size}
xtap2    t2p  t2n  sump sumn vdd 0   0   0   vdd vdd gm4 vdd 0 tap_gm  size={tap2_size}
xtap3    t3p  t3n  sump sumn 0   0   0   0   0   vdd gm5 vdd 0 tap_gm  size={tap3_size}
xtap4    t4p  t4n  sump sumn 0   0   0   0   0   0   gm6 vdd 0 tap_gm  size={tap4_size}
xsum     sump sumn vdd 0 summer

* ----------------------------------------------------------------------------
* Seven slicers in reset
* ----------------------------------------------------------------------------
* Every slicer is held in reset, the lighter of its two static loads, so the
* summing node keeps its widest noise bandwidth.
xslicer0 sump sumn 0 0 0 0 0 0 0 0 0 q0 qb0 lift vdd 0 slicer
xslicer1 sump sumn 0 0 0 0 0 0 0 0 0 q1 qb1 lift vdd 0 slicer
xslicer2 sump sumn 0 0 0 0 0 0 0 0 0 q2 qb2 lift vdd 0 slicer
xslicer3 sump sumn 0 0 0 0 0 0 0 0 0 q3 qb3 lift vdd 0 slicer
xslicer4 sump sumn 0 0 0 0 0 0 0 0 0 q4 qb4 lift vdd 0 slicer
xslicer5 sump sumn 0 0 0 0 0 0 0 0 0 q5 qb5 lift vdd 0 slicer
xslicer6 sump sumn 0 0 0 0 0 0 0 0 0 q6 qb6 lift vdd 0 slicer
xlift    sump sumn gm7 lift vdd 0 lift
cloadq0  q0     0      5f
cloadq1  q1     0      5f
cloadq2  q2     0      5f
cloadq3  q3     0      5f
cloadq4  q4     0      5f
cloadq5  q5     0      5f
cloadq6  q6     0      5f

* ----------------------------------------------------------------------------
* Wire loads, as in the lane
* ----------------------------------------------------------------------------
cwcp     corep  0      10f
cwcn     coren  0      10f
cw0p     inp    0      15f
cw0n     inn    0      15f
cwsp     sump   0      30f
cwsn     sumn   0      30f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Noise from 10 MHz to 20 GHz
* ----------------------------------------------------------------------------
* The default solver stays, because KLU breaks .noise. The summary point
* count of 1 makes ngspice keep each device's share in the noise2 plot.
noise v(sump,sumn) vsrcd dec 40 10meg 20g 1
setplot noise1
let above = real(frequency) ge 1g
let first = length(above) - floor(mean(above)*length(above) + 0.5)
let density_nv = onoise_spectrum[first]*1e9
echo "noise_density_1ghz_nv = $&density_nv"

* The sweep's last point lies at 19.95 GHz
let last = length(onoise_spectrum) - 1
let density_end_nv = onoise_spectrum[last]*1e9
echo "noise_density_20ghz_nv = $&density_end_nv"

setplot noise2
let total_mv = onoise_total*1e3
echo "noise_mvrms = $&total_mv"
.endc
.end
