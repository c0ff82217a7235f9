* tap_gm bench
* ============================================================================
* tap_gm.sp    Weight sweep, gain and input load of each tap size
* ============================================================================

.param vcm   = {0.694*vdd}
.param rline = 500

* ----------------------------------------------------------------------------
* Tap under test by position
* ----------------------------------------------------------------------------
* The control loop sets the position (1 main, 0 inner, 3 outer) and reloads
* the circuit. The four quiet taps take the sizes of the lane's other four.
.param position   = 1
.param size_dut   = {position == 1 ? main_size : (position == 0 ? inner_size : outer_size)}
.param size_first = {position == 1 ? inner_size : main_size}
.param size_third = {position == 3 ? inner_size : outer_size}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
vsupply  vdd      0        {vdd}
vdut     vdd      vdd_dut  0
iref     vdd      iref     20u
xbias    iref     ib0 ib1 ib2 ib3 ib4 ib5 vdd vdd vdd vdd vdd vdd
+        vdd vdd vdd vdd vdd vdd vdd vdd  vdd 0  bias
cwirebias0 ib0    0        5f
cwirebias1 ib1    0        5f
cwirebias2 ib2    0        5f
cwirebias3 ib3    0        5f
cwirebias4 ib4    0        5f

* ----------------------------------------------------------------------------
* Delay-line stand-in, 500 ohm per side, 50 ps edges
* ----------------------------------------------------------------------------
vsrcp    srcp     0        dc {vcm} ac 0.5
+ pwl(0 {vcm} 1n {vcm} 1.05n {vcm+0.1} 2.5n {vcm+0.1} 2.55n {vcm-0.1})
vsrcn    srcn     0        dc {vcm} ac -0.5
+ pwl(0 {vcm} 1n {vcm} 1.05n {vcm-0.1} 2.5n {vcm-0.1} 2.55n {vcm+0.1})
rlinep   srcp     linep    {rline}
rlinen   srcn     linen    {rline}
cwirep   linep    0        10f
cwiren   linen    0        10f
vsensep  linep    inp      0
vsensen  linen    inn      0

vquiet   quiet    0        {vcm}
rquiet1p quiet    q1p      {rline}
rquiet1n quiet    q1n      {rline}
rquiet2p quiet    q2p      {rline}
rquiet2n quiet    q2n      {rline}
rquiet3p quiet    q3p      {rline}
rquiet3n quiet    q3n      {rline}
rquiet4p quiet    q4p      {rline}
rquiet4n quiet    q4n      {rline}

* ----------------------------------------------------------------------------
* Weight bits
* ----------------------------------------------------------------------------
vw5      w5       0        0
vw4      w4       0        {vdd}
vw3      w3       0        {vdd}
vw2      w2       0        {vdd}
vw1      w1       0        {vdd}
vw0      w0       0        {vdd}

* ----------------------------------------------------------------------------
* Tap under test and the four others at code 0
* ----------------------------------------------------------------------------
xdut     inp inn  outp outn  w5 w4 w3 w2 w1 w0  ibdut   vdd_dut 0  tap_gm  size={size_dut}
vsenseb  ib0      ibdut    0
vsenseop sump     outp     0
vsenseon sumn     outn     0
xtap1    q1p q1n  sump sumn  0 0 0 0 0 0  ib1   vdd 0  tap_gm  size={size_first}
xtap2    q2p q2n  sump sumn  0 0 0 0 0 0  ib2   vdd 0  tap_gm  size={inner_size}
xtap3    q3p q3n  sump sumn  0 0 0 0 0 0  ib3   vdd 0  tap_gm  size={size_third}
xtap4    q4p q4n  sump sumn  0 0 0 0 0 0  ib4   vdd 0  tap_gm  size={outer_size}

* ----------------------------------------------------------------------------
* Summing node: load, wiring and seven slicer inputs
* ----------------------------------------------------------------------------
xsummer  sump sumn vdd 0  summer
cwiresp  sump     0        30f
cwiresn  sumn     0        30f
* The even phase is held in evaluation and the odd phase in reset, the
* heavier of the two static states of the seven input pairs.
xslice1  sump sumn vdd  0 0 0 0 0 0 0 0  q1 qb1  lift   vdd 0  slicer
xslice2  sump sumn vdd  0 0 0 0 0 0 0 0  q2 qb2  lift   vdd 0  slicer
xslice3  sump sumn vdd  0 0 0 0 0 0 0 0  q3 qb3  lift   vdd 0  slicer
xslice4  sump sumn vdd  0 0 0 0 0 0 0 0  q4 qb4  lift   vdd 0  slicer
xslice5  sump sumn 0    0 0 0 0 0 0 0 0  q5 qb5  lift   vdd 0  slicer
xslice6  sump sumn 0    0 0 0 0 0 0 0 0  q6 qb6  lift   vdd 0  slicer
xslice7  sump sumn 0    0 0 0 0 0 0 0 0  q7 qb7  lift   vdd 0  slicer
xlift    sump sumn ib5 lift vdd 0  lift

.control
set num_threads=1
setplot const
let failures    = 0
let supply      = 0
let common      = 0
let gain        = vector(63)*0
let current     = vector(63)*0
let k           = 0
let code        = 0
let magnitude   = 0
let level       = 0
let bit         = 0
let weight      = 0
let lsb         = 0
let dnl         = 0
let rising      = 1
let step        = 0
let spread      = 0
let outcm       = 0
let tapma       = 0
let fullscale   = 0
let high        = 0
let low         = 0
let compression = 0
let outer       = 0
let cold        = 0
let hot         = 0
let run         = 0
let swing       = 0
let cinp        = 0
let cinn        = 0
let cin         = 0
let bandwidth   = 0
let delay       = 0
let worst       = 0
let worstouter  = 0
let positions   = vector(3)
let index       = 0

let const.positions[0] = 1
let const.positions[1] = 0
let const.positions[2] = 3

* ----------------------------------------------------------------------------
* Each tap size in turn
* ----------------------------------------------------------------------------
foreach name main inner outer
  let const.level = const.positions[const.index]
  alterparam position = $&const.level
  reset
  * Keep the operating point of each AC analysis as a plot of its own, so that
  * the code sweep reads its currents there rather than solving it twice.
  option keepopinfo
  setplot const

  op
  let const.supply = v(vdd)
  let const.common = v(srcp)

* ----------------------------------------------------------------------------
* Code sweep, -31 to +31
* ----------------------------------------------------------------------------
  let const.k = 0
  while const.k lt 63
    let const.code = const.k - 31
    let const.magnitude = abs(const.code)
    let const.level = const.supply*(const.code lt 0)
    alter vw5 dc = $&const.level
    let const.bit = 4
    while const.bit ge 0
      let const.weight = 2^const.bit
      let const.level = const.supply*(floor(const.magnitude/const.weight) - 2*floor(const.magnitude/(2*const.weight)))
      if const.bit = 4
        alter vw4 dc = $&const.level
      end
      if const.bit = 3
        alter vw3 dc = $&const.level
      end
      if const.bit = 2
        alter vw2 dc = $&const.level
      end
      if const.bit = 1
        alter vw1 dc = $&const.level
      end
      if const.bit = 0
        alter vw0 dc = $&const.level
      end
      let const.bit = const.bit - 1
    end
    ac lin 1 1meg 1meg
    let const.gain[const.k] = real((v(sump) - v(sumn))/(v(inp) - v(inn)))
    setplot previous
    let const.current[const.k] = i(vsenseop) + i(vsenseon)
    * full scale at the last code
    if const.k = 62
      let const.outcm = (v(sump) + v(sumn))/2
      let const.tapma = 1000*(i(vsenseop) + i(vsenseon) + i(vdut) + i(vsenseb))
    end
    let const.k = const.k + 1
    * Drop the sweep's plots as it goes: kept, its 126 analyses held 4 GB (note 76)
    destroy all
  end

  let const.lsb = (const.gain[62] - const.gain[0])/62
  let const.dnl = 0
  let const.rising = 1
  let const.k = 0
  while const.k lt 62
    let const.step = (const.gain[const.k + 1] - const.gain[const.k])/const.lsb - 1
    if abs(const.step) gt const.dnl
      let const.dnl = abs(const.step)
    end
    if const.gain[const.k + 1] le const.gain[const.k]
      let const.rising = 0
    end
    let const.k = const.k + 1
  end
  let const.spread = 100*(vecmax(const.current) - vecmin(const.current))/mean(const.current)

* ----------------------------------------------------------------------------
* Full scale, code +31
* ----------------------------------------------------------------------------
  alter vw5 dc = 0
  alter vw4 dc = $&const.supply
  alter vw3 dc = $&const.supply
  alter vw2 dc = $&const.supply
  alter vw1 dc = $&const.supply
  alter vw0 dc = $&const.supply
  let const.fullscale = const.gain[62]

  * 200 and 250 mV differential either way, against the small-signal gain
  let const.run = 0
  while const.run lt 2
    let const.swing = 0.1 + 0.025*const.run
    let const.level = const.common + const.swing
    alter vsrcp dc = $&const.level
    let const.level = const.common - const.swing
    alter vsrcn dc = $&const.level
    op
    let const.high = v(sump) - v(sumn)
    alter vsrcp dc = $&const.level
    let const.level = const.common + const.swing
    alter vsrcn dc = $&const.level
    op
    let const.low = v(sump) - v(sumn)
    if const.run eq 0
      let const.compression = 100*(1 - (const.high - const.low)/(4*const.swing*const.fullscale))
    else
      let const.outer = 100*(1 - (const.high - const.low)/(4*const.swing*const.fullscale))
    end
    let const.run = const.run + 1
  end
  alter vsrcp dc = $&const.common
  alter vsrcn dc = $&const.common

  * input capacitance per side at 100 MHz, differential drive
  ac lin 1 100meg 100meg
  let const.cinp = 1e15*imag(i(vsensep)/v(inp))/(2*pi*1e8)
  let const.cinn = 1e15*imag(i(vsensen)/v(inn))/(2*pi*1e8)

  * bandwidth from the tap input
  ac dec 40 10meg 30g
  let response = abs((v(sump) - v(sumn))/(v(inp) - v(inn)))
  let points = length(response)
  let const.bandwidth = 0
  let j = 1
  while j lt points
    if const.bandwidth = 0
      if response[j] lt response[0]/sqrt(2)
        let const.bandwidth = real(frequency[j-1]) + (real(frequency[j]) - real(frequency[j-1]))*(response[j-1] - response[0]/sqrt(2))/(response[j-1] - response[j])
      end
    end
    let j = j + 1
  end
  if const.bandwidth = 0
    echo error: no -3 dB point below 30 GHz
    let const.failures = const.failures + 1
  end

  * step through the line, 200 mV differential
  tran 2p 4n
  let const.delay = 0
  meas tran step_crossing when v(sump)=v(sumn) cross=1 from=2.5n
  if step_crossing gt 2.5e-9
    let const.delay = 1e12*(step_crossing - 2.525e-9)
  else
    echo error: the output did not cross after the falling step
    let const.failures = const.failures + 1
  end

  * full-scale gain at both temperature ends
  option temp = -40
  ac lin 1 1meg 1meg
  let const.cold = real((v(sump) - v(sumn))/(v(inp) - v(inn)))
  option temp = 105
  ac lin 1 1meg 1meg
  let const.hot = real((v(sump) - v(sumn))/(v(inp) - v(inn)))

  setplot const
  echo {$name}_gain_fullscale = $&const.fullscale
  echo {$name}_gain_fullscale_cold = $&const.cold
  echo {$name}_gain_fullscale_hot = $&const.hot
  echo {$name}_dnl_max_lsb = $&const.dnl
  echo {$name}_monotonic = $&const.rising
  echo {$name}_dc_current_spread_pct = $&const.spread
  let const.cin = (const.cinp + const.cinn)/2
  let const.bandwidth = const.bandwidth/1e9
  echo {$name}_input_cap_ff = $&const.cin
  if const.bandwidth gt 0
    echo {$name}_bandwidth_ghz = $&const.bandwidth
  end
  if const.delay gt 0
    echo {$name}_step_delay_ps = $&const.delay
  end
  echo {$name}_output_cm_v = $&const.outcm
  echo {$name}_supply_current_ma = $&const.tapma
  echo {$name}_compression_pct = $&const.compression
  echo {$name}_compression_250_pct = $&const.outer
  if abs(const.compression) gt abs(const.worst)
    let const.worst = const.compression
  end
  if abs(const.outer) gt abs(const.worstouter)
    let const.worstouter = const.outer
  end
  let const.index = const.index + 1
end

* ----------------------------------------------------------------------------
* Worst of the sizes
* ----------------------------------------------------------------------------
echo compression_pct = $&const.worst
echo compression_250_pct = $&const.worstouter
echo measure_failures = $&const.failures
.endc

.end
