* summer bench
* ============================================================================
* summer.sp    Pole and level of the loaded summing node
* ============================================================================

.param vcm   = {0.694*vdd}
.param rline = 500

* ----------------------------------------------------------------------------
* Supply, bias and quiet tap inputs
* ----------------------------------------------------------------------------
vsupply  vdd      0        {vdd}
vquiet   quiet    0        {vcm}
iref     vdd      iref     20u
xbias    iref     ib0 ib1 ib2 ib3 ib4 ib5 vdd vdd vdd vdd vdd vdd
+        vdd vdd vdd vdd vdd vdd vdd vdd  vdd 0  bias
cwirebias0 ib0    0        5f
cwirebias1 ib1    0        5f
cwirebias2 ib2    0        5f
cwirebias3 ib3    0        5f
cwirebias4 ib4    0        5f
rquiet0p quiet    q0p      {rline}
rquiet0n quiet    q0n      {rline}
rquiet1p quiet    q1p      {rline}
rquiet1n quiet    q1n      {rline}
rquiet2p quiet    q2p      {rline}
rquiet2n quiet    q2n      {rline}
rquiet3p quiet    q3p      {rline}
rquiet3n quiet    q3n      {rline}
rquiet4p quiet    q4p      {rline}
rquiet4n quiet    q4n      {rline}

* ----------------------------------------------------------------------------
* Five taps, main tap at code 26
* ----------------------------------------------------------------------------
xtap0    q0p q0n  sump sumn  0 0 0 0 0 0          ib0  vdd 0  tap_gm  size={tap0_size}
xtap1    q1p q1n  sump sumn  0 vdd vdd 0 vdd 0    ib1  vdd 0  tap_gm  size={tap1_size}
xtap2    q2p q2n  sump sumn  0 0 0 0 0 0          ib2  vdd 0  tap_gm  size={tap2_size}
xtap3    q3p q3n  sump sumn  0 0 0 0 0 0          ib3  vdd 0  tap_gm  size={tap3_size}
xtap4    q4p q4n  sump sumn  0 0 0 0 0 0          ib4  vdd 0  tap_gm  size={tap4_size}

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

* threshold lift
xlift    sump sumn ib5 lift vdd 0  lift

* differential test current
iprobep  sump     0        dc 0 ac 0.5
iproben  sumn     0        dc 0 ac -0.5

.control
set num_threads=1
* Keep the operating point of each AC analysis as a plot of its own, so that
* the level is read there rather than solved again.
option keepopinfo
setplot const
let pole      = 0
let level     = 0
let offset    = 0
let failures  = 0
let run       = 0
let lowest    = 0
let worst     = 0

while run lt 3
  if run eq 1
    option temp = -40
  end
  if run eq 2
    option temp = 105
  end
  ac dec 40 10meg 30g
  let impedance = abs(v(sump) - v(sumn))
  let points = length(impedance)
  let const.pole = 0
  let j = 1
  while j lt points
    if const.pole eq 0
      if impedance[j] lt impedance[0]/sqrt(2)
        let const.pole = real(frequency[j-1]) + (real(frequency[j]) - real(frequency[j-1]))*(impedance[j-1] - impedance[0]/sqrt(2))/(impedance[j-1] - impedance[j])
      end
    end
    let j = j + 1
  end
  let const.pole = const.pole/1e9
  setplot previous
  let const.level = (v(sump) + v(sumn))/2
  let const.offset = 1000*((v(xslice1.auxp) + v(xslice1.auxn))/2 - const.level)
  setplot const
  if pole eq 0
    echo error: no pole below 30 GHz
    let failures = failures + 1
  end
  if run eq 0
    let lowest = pole
  end
  if pole lt lowest
    let lowest = pole
  end
  if abs(offset) gt worst
    let worst = abs(offset)
  end
  if run eq 0
    if pole gt 0
      echo pole_ghz = $&pole
    end
    echo sum_cm_v = $&level
    echo lift_error_mv = $&offset
  end
  if run eq 1
    if pole gt 0
      echo pole_cold_ghz = $&pole
    end
    echo sum_cm_cold_v = $&level
    echo lift_error_cold_mv = $&offset
  end
  if run eq 2
    if pole gt 0
      echo pole_hot_ghz = $&pole
    end
    echo sum_cm_hot_v = $&level
    echo lift_error_hot_mv = $&offset
  end
  let run = run + 1
end
if lowest gt 0
  echo pole_lowest_ghz = $&lowest
end
echo lift_error_worst_mv = $&worst
echo measure_failures = $&failures
.endc

.end
