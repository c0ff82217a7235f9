summing bench
* ============================================================================
* summing.sp    Pole of the drawn summing node under its slicers
* ============================================================================

.include ../spice/slicer.sp
.include ../spice/lift.sp
.include ../spice/bias.sp

.param vcm = {0.694*vdd}

* ----------------------------------------------------------------------------
* Line taps as sources
* ----------------------------------------------------------------------------
* Each tap sees a delay-line output: about 310 ohm and 115 fF a side at cell
* 1's output of the extracted line, its code 11, read from the impedance's
* corner (ngspice .ac at tt, 25 C, with no tap on it; 292 to 327 ohm and 112
* to 118 fF at ff and ss). The main tap takes the test signal, the others
* sit at the line's level.
.param rline = 310
.param cline = 115f
vsupply  vdd      0        {vdd}
vquiet   quiet    0        {vcm}
vmainp   mainp    0        dc {vcm} ac 0.5
vmainn   mainn    0        dc {vcm} ac -0.5
rline0p  quiet    t0p      {rline}
rline0n  quiet    t0n      {rline}
rline1p  mainp    t1p      {rline}
rline1n  mainn    t1n      {rline}
rline2p  quiet    t2p      {rline}
rline2n  quiet    t2n      {rline}
rline3p  quiet    t3p      {rline}
rline3n  quiet    t3n      {rline}
rline4p  quiet    t4p      {rline}
rline4n  quiet    t4n      {rline}
cline0p  t0p      0        {cline}
cline0n  t0n      0        {cline}
cline1p  t1p      0        {cline}
cline1n  t1n      0        {cline}
cline2p  t2p      0        {cline}
cline2n  t2n      0        {cline}
cline3p  t3p      0        {cline}
cline3n  t3n      0        {cline}
cline4p  t4p      0        {cline}
cline4n  t4n      0        {cline}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
iref     vdd      iref     20u
xbias    iref     ib0 ib1 ib2 ib3 ib4 ib5 vdd vdd vdd vdd vdd vdd
+        vdd vdd vdd vdd vdd vdd vdd vdd  vdd 0  bias
cwirebias0 ib0    0        5f
cwirebias1 ib1    0        5f
cwirebias2 ib2    0        5f
cwirebias3 ib3    0        5f
cwirebias4 ib4    0        5f

* ----------------------------------------------------------------------------
* Drawn node, main tap at weight 26 and the side taps at 0
* ----------------------------------------------------------------------------
xnode    t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n
+        0 0 0 0 0 0          0 vdd vdd 0 vdd 0      0 0 0 0 0 0
+        0 0 0 0 0 0          0 0 0 0 0 0
+        ib0 ib1 ib2 ib3 ib4  sump sumn  vdd 0  summing_node

* ----------------------------------------------------------------------------
* Seven slicer inputs and their wiring
* ----------------------------------------------------------------------------
* The slicers are not drawn: their wiring is estimated as 100 um of met4 a
* side from the node to a column of seven slicers.
cwireslp sump     0        10f
cwiresln sumn     0        10f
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

.control
set num_threads=1
option keepopinfo
* The row's temperature ends leave out the typical corner's 25 C, so each
* run takes the pole at 25 C as well, after its own temperature.
let run = 0
while run lt 2
  if run eq 1
    option temp = 25
  end
  ac dec 40 10meg 30g
  let gain = abs((v(sump) - v(sumn))/(v(t1p) - v(t1n)))
  let points = length(gain)
  let pole = 0
  let j = 1
  while j lt points
    if pole eq 0
      if gain[j] lt gain[0]/sqrt(2)
        let pole = real(frequency[j-1]) + (real(frequency[j]) - real(frequency[j-1]))*(gain[j-1] - gain[0]/sqrt(2))/(gain[j-1] - gain[j])
      end
    end
    let j = j + 1
  end
  if pole eq 0
    echo error: no pole below 30 GHz
    quit 1
  end
  let pole = pole/1e9
  let low = gain[0]
  echo pole_ghz = $&pole
  echo gain = $&low
  setplot previous
  let level = (v(sump) + v(sumn))/2
  echo sum_cm_v = $&level
  setplot const
  let run = run + 1
end
.endc

.end
