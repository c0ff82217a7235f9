* ============================================================================
* slicer.sp    Slicer offset, trim, DAC, aperture and decision bench
* ============================================================================

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The searches alter sources rather than parameters: alterparam needs a
* reset, which built the circuit again before every transient and took
* about a sixth of the bench's time.
.param vcm = {0.784*vdd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd     0      {vdd}
vslc   vdd     vdds   0
vclk   vdd     vddc   0
ibias  vdd     bias   50u

* ----------------------------------------------------------------------------
* Clocks through the real buffer
* ----------------------------------------------------------------------------
* The even source crosses half supply at 0.1 ns and 1.1 ns.
vcke   ckesrc  0      pulse(0 {vdd} 75p 50p 50p 450p 1n)
vcko   ckosrc  0      pulse(0 {vdd} 575p 50p 50p 450p 1n)
rcke   ckesrc  cke    50
rcko   ckosrc  cko    50
ccke   cke     0      10f
ccko   cko     0      10f
xclock cke cko clke clko clkd vddc 0 clock_buffer

* other slicers and the demux on the clock nets
xeven1 clke vddc 0 clock_load
xeven2 clke vddc 0 clock_load
xeven3 clke vddc 0 clock_load
xodd1  clko vddc 0 clock_load
xodd2  clko vddc 0 clock_load
xodd3  clko vddc 0 clock_load
xdemux clkd 0 0 vddc vddc clkdelay sky130_fd_sc_hd__clkdlybuf4s25_1
cwclke clke    0      20f
cwclko clko    0      20f
cwclkd clkd    0      15f

* ----------------------------------------------------------------------------
* Input through the summing node's impedance
* ----------------------------------------------------------------------------
* vinp and vinn set the input from the switch time on, and the step sources
* add its difference before that time.
vinp   srcp    stepp  {vcm}
vinn   srcn    stepn  {vcm}
vstepp stepp   0      pwl(0 0 10n 0 10.01n 0)
vstepn stepn   0      pwl(0 0 10n 0 10.01n 0)
rinp   srcp    inp    300
rinn   srcn    inn    300
cwinp  inp     0      10f
cwinn  inn     0      10f

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
* The code reaches the pins as two's-complement bits, set by the searches.
vcode7 code7   0      0
vcode6 code6   0      0
vcode5 code5   0      0
vcode4 code4   0      0
vcode3 code3   0      0
vcode2 code2   0      0
vcode1 code1   0      0
vcode0 code0   0      0

* ----------------------------------------------------------------------------
* Slicer and demux flip-flops
* ----------------------------------------------------------------------------
xslicer inp inn clke code7 code6 code5 code4 code3 code2 code1 code0 q qb lift vdds 0 slicer
xlift   inp inn bias lift vdd 0 lift
xcaptq clkdelay q  0 0 vddc vddc qcapture  sky130_fd_sc_hd__dfxtp_1
xcaptb clkdelay qb 0 0 vddc vddc qbcapture sky130_fd_sc_hd__dfxtp_1
cwq    q       0      5f
cwqb   qb      0      5f

* ----------------------------------------------------------------------------
* Searches
* ----------------------------------------------------------------------------
* Every search is a bisection of fixed length. Each run decides on the second
* clock edge, because the first edge after the operating point starts from a
* tail node the running slicer never sees and reads a different offset. A
* search that ends at the edge of its window has found nothing and stops the
* bench with an undefined vector.
.control
set num_threads=1
let vsup = @vdd[dc]
let vcm  = 0.784*vsup

* threshold at the extreme codes
foreach extreme 127 -128
  let code = $extreme
  let unsigned = code - 256*floor(code/256)
  foreach bit 7 6 5 4 3 2 1 0
    alter vcode$bit dc = vsup*(floor(unsigned/2^$bit) - 2*floor(unsigned/2^($bit+1)))
  end
  if $extreme > 0
    set lo = 0.15
    set hi = 0.45
  else
    set lo = -0.45
    set hi = -0.15
  end
  repeat 9
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alter vinp dc = vcm + $midv/2
    alter vinn dc = vcm - $midv/2
    tran 5p 1.5n
    let decided = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
    if decided > 0
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let found = ($lo + $hi)/2
  if abs(found) > 0.445 or abs(found) < 0.155
    let failed = search_at_window_edge
  end
  if $extreme > 0
    set range_posv = "$&found"
  else
    set range_negv = "$&found"
  end
end
let dac_range_pos_mv = $range_posv*1000
let dac_range_neg_mv = $range_negv*1000
let dac_step_mv = ($range_posv - $range_negv)/255*1000
set stepv = "$&dac_step_mv"
echo "dac_range_pos_mv = $&dac_range_pos_mv"
echo "dac_range_neg_mv = $&dac_range_neg_mv"
echo "dac_step_mv = $&dac_step_mv"

* offset at code 0
let code = 0
let unsigned = code - 256*floor(code/256)
foreach bit 7 6 5 4 3 2 1 0
  alter vcode$bit dc = vsup*(floor(unsigned/2^$bit) - 2*floor(unsigned/2^($bit+1)))
end
set lo = -0.064
set hi = 0.064
repeat 11
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alter vinp dc = vcm + $midv/2
  alter vinn dc = vcm - $midv/2
  tran 5p 1.5n
  let decided = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
  if decided > 0
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy all
end
let offset = ($lo + $hi)/2
if abs(offset) > 0.063
  let failed = search_at_window_edge
end
set offsetv = "$&offset"
let offset_untrimmed_mv = offset*1000
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"

* successive approximation at zero input
alter vinp dc = vcm
alter vinn dc = vcm
set trial = 0
foreach weight 128 64 32 16 8 4 2 1
  let candidate = $trial + $weight
  let trialcode = candidate - 128
  set trialv = "$&trialcode"
  let code = $trialv
  let unsigned = code - 256*floor(code/256)
  foreach bit 7 6 5 4 3 2 1 0
    alter vcode$bit dc = vsup*(floor(unsigned/2^$bit) - 2*floor(unsigned/2^($bit+1)))
  end
  tran 5p 1.5n
  let decided = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
  if decided > 0
    set trial = "$&candidate"
  end
  destroy all
end
let sarcode = $trial - 128
set sarv = "$&sarcode"

* residual with that code, and with the next one when it lies nearer zero
set residual1 = 1
foreach shift 0 1
  let trimcode = $sarv + $shift
  set trimv = "$&trimcode"
  let needed = 1
  if $shift = 1
    let needed = (abs($residual0)*1000 > $stepv/2) and (trimcode < 128)
  end
  if needed
    let code = $trimv
    let unsigned = code - 256*floor(code/256)
    foreach bit 7 6 5 4 3 2 1 0
      alter vcode$bit dc = vsup*(floor(unsigned/2^$bit) - 2*floor(unsigned/2^($bit+1)))
    end
    set lo = -0.064
    set hi = 0.064
    repeat 12
      let mid = ($lo + $hi)/2
      set midv = "$&mid"
      alter vinp dc = vcm + $midv/2
      alter vinn dc = vcm - $midv/2
      tran 5p 1.5n
      let decided = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
      if decided > 0
        set hi = "$midv"
      else
        set lo = "$midv"
      end
      destroy all
    end
    let residual = ($lo + $hi)/2
    if abs(residual) > 0.0635
      let failed = search_at_window_edge
    end
    if $shift = 0
      set residual0 = "$&residual"
    else
      set residual1 = "$&residual"
    end
  end
end
if abs($residual0) <= abs($residual1)
  let trim_code = $sarv
  let offset_trimmed_mv = abs($residual0)*1000
else
  let trim_code = $sarv + 1
  let offset_trimmed_mv = abs($residual1)*1000
end
echo "trim_code = $&trim_code"
echo "offset_trimmed_mv = $&offset_trimmed_mv"

* sampling instant from a 10 mV step through the second clock edge
let code = 0
let unsigned = code - 256*floor(code/256)
foreach bit 7 6 5 4 3 2 1 0
  alter vcode$bit dc = vsup*(floor(unsigned/2^$bit) - 2*floor(unsigned/2^($bit+1)))
end
let high = $offsetv + 0.005
let low = $offsetv - 0.005
set highv = "$&high"
set lowv = "$&low"
alter vinp dc = vcm + $lowv/2
alter vinn dc = vcm - $lowv/2
let held = ($highv - $lowv)/2
let heldn = -held
set heldv = "$&held"
set heldnv = "$&heldn"
set lo = 1.0e-9
set hi = 1.4e-9
repeat 9
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  let edge = $midv + 10e-12
  set edgev = "$&edge"
  alter @vstepp[pwl] = [ 0 $heldv $midv $heldv $edgev 0 ]
  alter @vstepn[pwl] = [ 0 $heldnv $midv $heldnv $edgev 0 ]
  tran 5p 1.5n
  let decided = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
  if decided > 0
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy all
end
let instant = ($lo + $hi)/2
if instant < 1.001e-9 or instant > 1.399e-9
  let failed = search_at_window_edge
end
set instantv = "$&instant"
let edge = $instantv + 10e-12
set edgev = "$&edge"
alter @vstepp[pwl] = [ 0 $heldv $instantv $heldv $edgev 0 ]
alter @vstepn[pwl] = [ 0 $heldnv $instantv $heldnv $edgev 0 ]
tran 1p 1.5n
let vdiff = v(inp) - v(inn)
let start = $instantv - 20e-12
meas tran step_crossing when vdiff = $offsetv fall=1 from=$&start
let sampling_delay_ps = (step_crossing - 1.1e-9)*1e12
echo "sampling_delay_ps = $&sampling_delay_ps"
destroy all

* decision, kickback and current with 1 mV of overdrive, both polarities
* The decision is valid when the later of q and qb crosses half supply.
foreach sense 1 -1
  let first = $offsetv - 0.05*$sense
  let second = $offsetv + 0.001*$sense
  set firstv = "$&first"
  set secondv = "$&second"
  alter vinp dc = vcm + $secondv/2
  alter vinn dc = vcm - $secondv/2
  let held = ($firstv - $secondv)/2
  let heldn = -held
  set heldv = "$&held"
  set heldnv = "$&heldn"
  alter @vstepp[pwl] = [ 0 $heldv 0.6e-9 $heldv 0.61e-9 0 ]
  alter @vstepn[pwl] = [ 0 $heldnv 0.6e-9 $heldnv 0.61e-9 0 ]
  tran 1p 2.1n
  let half = 0.5*v(vdd)[0]
  if $sense > 0
    meas tran output_rise when v(q) = half rise=1 from=1.0n
    meas tran output_fall when v(qb) = half fall=1 from=1.0n
  else
    meas tran output_rise when v(qb) = half rise=1 from=1.0n
    meas tran output_fall when v(q) = half fall=1 from=1.0n
  end
  let valid = output_rise
  if output_fall > output_rise
    let valid = output_fall
  end
  let decision = valid - 1.1e-9
  let vdiff = v(inp) - v(inn) - $secondv
  let vcommon = (v(inp) + v(inn))/2
  meas tran kick_high max vdiff from=1.0n to=2.0n
  meas tran kick_low min vdiff from=1.0n to=2.0n
  meas tran common_high max vcommon from=1.0n to=2.0n
  meas tran common_low min vcommon from=1.0n to=2.0n
  meas tran slicer_supply avg i(vslc) from=1.0n to=2.0n
  meas tran clock_supply avg i(vclk) from=1.0n to=2.0n
  let kick = abs(kick_high)
  if abs(kick_low) > kick
    let kick = abs(kick_low)
  end
  let common = common_high - common_low
  if $sense > 0
    set decision1 = "$&decision"
    set kick1 = "$&kick"
    set common1 = "$&common"
    set supply1 = "$&slicer_supply"
    set clock1 = "$&clock_supply"
  else
    set decision2 = "$&decision"
    set kick2 = "$&kick"
    set common2 = "$&common"
    set supply2 = "$&slicer_supply"
    set clock2 = "$&clock_supply"
  end
  destroy all
end

let decision_time_ps = $decision1*1e12
if $decision2 > $decision1
  let decision_time_ps = $decision2*1e12
end
let kickback_mv = $kick1*1000
if $kick2 > $kick1
  let kickback_mv = $kick2*1000
end
let kickback_common_mv = $common1*1000
if $common2 > $common1
  let kickback_common_mv = $common2*1000
end
let slicer_current_ua = ($supply1 + $supply2)/2*1e6
let clock_current_ua = ($clock1 + $clock2)/2*1e6
echo "decision_time_ps = $&decision_time_ps"
echo "kickback_mv = $&kickback_mv"
echo "kickback_common_mv = $&kickback_common_mv"
echo "slicer_current_ua = $&slicer_current_ua"
echo "clock_current_ua = $&clock_current_ua"
.endc

.end
