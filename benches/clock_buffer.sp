* ============================================================================
* clock_buffer.sp    Slicer clock skew, edges and current
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* The even source crosses half supply at 0.1 ns and every 1 ns after, the
* odd source 0.5 ns later.
vdd    vdd     0      {vdd}
vclk   vdd     vddc   0
vcke   ckesrc  0      pulse(0 {vdd} 75p 50p 50p 450p 1n)
vcko   ckosrc  0      pulse(0 {vdd} 575p 50p 50p 450p 1n)
rcke   ckesrc  cke    50
rcko   ckosrc  cko    50
cwcke  cke     0      10f
cwcko  cko     0      10f

xclock cke cko clke clko clkd vddc 0 clock_buffer

* ----------------------------------------------------------------------------
* Loads: four even slicers, three odd slicers, the demux clock input
* ----------------------------------------------------------------------------
vinp   srcp    0      {0.784*vdd + 0.005}
vinn   srcn    0      {0.784*vdd - 0.005}
rinp   srcp    inp    300
rinn   srcn    inn    300
vzero  zero    0      0

ibias  vdd     bias   50u
xlift  inp inn bias lift vdd 0 lift
xeven1 inp inn clke zero zero zero zero zero zero zero zero q1 qb1 lift vdd 0 slicer
xeven2 inp inn clke zero zero zero zero zero zero zero zero q2 qb2 lift vdd 0 slicer
xeven3 inp inn clke zero zero zero zero zero zero zero zero q3 qb3 lift vdd 0 slicer
xeven4 inp inn clke zero zero zero zero zero zero zero zero q4 qb4 lift vdd 0 slicer
xodd1  inp inn clko zero zero zero zero zero zero zero zero q5 qb5 lift vdd 0 slicer
xodd2  inp inn clko zero zero zero zero zero zero zero zero q6 qb6 lift vdd 0 slicer
xodd3  inp inn clko zero zero zero zero zero zero zero zero q7 qb7 lift vdd 0 slicer
xdemux clkd 0 0 vdd vdd clkdelay sky130_fd_sc_hd__clkdlybuf4s25_1

cwclke clke    0      20f
cwclko clko    0      20f
cwclkd clkd    0      15f

* ----------------------------------------------------------------------------
* Measurements on the third period
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 3.4n
let low = 0.2*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let high = 0.8*v(vdd)[0]

meas tran even_rise  when v(clke) = mid rise=3
meas tran odd_rise   when v(clko) = mid rise=3
meas tran even_fall  when v(clke) = mid fall=3
meas tran odd_fall   when v(clko) = mid fall=3
meas tran source_rise when v(ckesrc) = mid rise=3
meas tran demux_rise when v(clkd) = mid rise=3

meas tran even_rise_start when v(clke) = low  rise=3
meas tran even_rise_end   when v(clke) = high rise=3
meas tran even_fall_start when v(clke) = high fall=3
meas tran even_fall_end   when v(clke) = low  fall=3
meas tran odd_rise_start  when v(clko) = low  rise=3
meas tran odd_rise_end    when v(clko) = high rise=3
meas tran odd_fall_start  when v(clko) = high fall=3
meas tran odd_fall_end    when v(clko) = low  fall=3
meas tran demux_rise_start when v(clkd) = low  rise=3
meas tran demux_rise_end   when v(clkd) = high rise=3
meas tran supply avg i(vclk) from=2.1n to=3.1n

let skew_rise = odd_rise - even_rise - 0.5e-9
let skew_fall = odd_fall - even_fall - 0.5e-9
let skew_ps = abs(skew_rise)*1e12
if abs(skew_fall) > abs(skew_rise)
  let skew_ps = abs(skew_fall)*1e12
end
let edges = vector(4)
let edges[0] = even_rise_end - even_rise_start
let edges[1] = even_fall_end - even_fall_start
let edges[2] = odd_rise_end - odd_rise_start
let edges[3] = odd_fall_end - odd_fall_start
let edge_ps = vecmax(edges)*1e12
let delay_ps = (even_rise - source_rise)*1e12
let demux_delay_ps = (demux_rise - source_rise)*1e12
let demux_edge_ps = (demux_rise_end - demux_rise_start)*1e12
let current_ua = supply*1e6
echo "skew_ps = $&skew_ps"
echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
echo "demux_delay_ps = $&demux_delay_ps"
echo "demux_edge_ps = $&demux_edge_ps"
echo "current_ua = $&current_ua"
.endc

.end
