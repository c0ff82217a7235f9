line bench
* ============================================================================
* line.sp    Tap delays of the drawn line on the lane's PAM4 edge
* ============================================================================

.include ../spice/delay_line.sp
.include ../spice/delay_cell.sp
.include ../spice/line_common.sp
.include ../spice/ctle.sp

.param vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The line leaves the gm pin unconnected, so a resistor holds it. The ir
* pin follows the bias block's law, 0.306*vdd across a res_high_po W=1 L=33,
* so that each cell's output common mode holds at every resistor corner as
* in the lane, where the CTLE ahead of cell 1 follows the same law.
vdd      vdd    0      {vsupply}
rgm      ibias  0      10k
virref   irref  0      {0.306*vsupply}
virsense irref  irres  0
xirres   irres  0      0      sky130_fd_pr__res_high_po w=1 l=33
fir      vdd    ibcm   virsense 1

* ----------------------------------------------------------------------------
* CTLE as a source
* ----------------------------------------------------------------------------
* The full -3 to +3 PAM4 transition as the line receives it in the lane,
* behind the channel, pads, termination and CTLE, about 0.7215*vdd (1.30 V).
* Use the recorded edge, not a ramp: the channel's slower mode groups leave a
* shelf near -33 mV and the CTLE overshoots by 15 %, and on a 553 ps ramp
* with the same 20-80 % time cell 1 ran 25 to 30 ps slower than the others
* at 105 C. The points are the line input of the delay bench at tt, 105 C
* and code 6, every 50 ps through each edge (run of commit 0d262f0). Edges
* cross zero near 2 and 6 ns.
.param vcm = {0.7215*vsupply}
vedge    edge   0      pwl(0.00n -0.1185 1.48n -0.1185 1.53n -0.1184 1.58n -0.1174 1.63n -0.1131 1.68n -0.1020
+                          1.73n -0.0838 1.78n -0.0646 1.83n -0.0510 1.88n -0.0430 1.93n -0.0330 1.98n -0.0117
+                          2.03n +0.0227 2.08n +0.0597 2.13n +0.0880 2.18n +0.1086 2.23n +0.1276 2.28n +0.1432
+                          2.33n +0.1507 2.38n +0.1507 2.43n +0.1469 2.48n +0.1413 2.53n +0.1353 2.58n +0.1298
+                          2.63n +0.1253 2.68n +0.1220 2.73n +0.1195 2.98n +0.1140 3.38n +0.1132 3.98n +0.1144
+                          5.48n +0.1176 5.53n +0.1175 5.58n +0.1165 5.63n +0.1123 5.68n +0.1011 5.73n +0.0830
+                          5.78n +0.0637 5.83n +0.0501 5.88n +0.0422 5.93n +0.0322 5.98n +0.0109 6.03n -0.0235
+                          6.08n -0.0605 6.13n -0.0887 6.18n -0.1093 6.23n -0.1283 6.28n -0.1439 6.33n -0.1514
+                          6.38n -0.1513 6.43n -0.1475 6.48n -0.1419 6.53n -0.1359 6.58n -0.1304 6.63n -0.1259
+                          6.68n -0.1225 6.73n -0.1200 6.98n -0.1145 7.38n -0.1137 7.98n -0.1147)

* The CTLE drives the line through its output resistance and capacitance on
* each side, so that the line's input current and kickback meet a soft node
* as in the lane. The control section measures both on the CTLE below, at
* the run's corner and on its bias law, and sets the source with them. Over
* the six points of the line row (signoff sim at tt, ss and ff with -40 and
* 105 C, extracted line, schematic CTLE) R came to 524 to 757 ohm against
* the 660 ohm poly load of spice/ctle.sp, and C to 20.7 to 29.3 fF.
* The open-circuit edge leads the recorded one by tau, R times the C of the
* whole node, the CTLE's output and the line's input together, so that the
* loaded input follows the recorded edge. In those runs the node held 59 to
* 71 fF, tau was 37 to 45 ps and the input stayed within 1.2 mV of the edge.
* Tap 0 and the wire that share the node in the lane are left out.
* Take the slope from a capacitor's current, not from ddt(): in ngspice 45
* ddt() in a B source gave no slope after the first transient of the search.
* Its value in farads is tau in seconds, so its current in amperes reads as
* tau times the slope in volts.
cslope   edge     slope    1p        $ tau, set in the control section
vslope   slope    0        0
bopenp   openp    0        v = {vcm} + 0.5*(v(edge) + i(vslope))
bopenn   openn    0        v = {vcm} - 0.5*(v(edge) + i(vslope))
rsourcep openp    inp      660       $ set in the control section
rsourcen openn    inn      660       $ set in the control section
csourcep inp      0        25f       $ set in the control section
csourcen inn      0        25f       $ set in the control section
iinput   inn      inp      dc 0 ac 1

* ----------------------------------------------------------------------------
* CTLE for its output impedance
* ----------------------------------------------------------------------------
* Inputs at the termination's centre tap, tails on the bias block's I*R law
vctlecm  ctlecm   0        {9/13*vsupply}
fctle    vdd      ctleibcm virsense 1
xctle    ctlecm   ctlecm   ctleoutp ctleoutn ctleibcm ibias vdd 0 ctle
ioutput  ctleoutn ctleoutp dc 0 ac 1

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
vd4      dly4   0      0
vd3      dly3   0      0
vd2      dly2   0      0
vd1      dly1   0      0
vd0      dly0   0      0
xline    inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1 dly0
+        ibcm ibias vdd 0 delay_line

.control
set num_threads=1
let vsup = @vdd[dc]
set vs = "$&vsup"
* Keep the default solver here: under KLU the same search in the delay bench
* broke ngspice's heap at random (note 70), and KLU is no faster here.
option noinit

* ----------------------------------------------------------------------------
* Source impedance
* ----------------------------------------------------------------------------
* R is the real part of the CTLE's output impedance at 1 MHz and C its
* output susceptance over 2*pi*f at 1 GHz, each side of the pair. The
* node's C is read the same way at code 0 once R and C are in place.
ac lin 1 1meg 1meg
let rsource = real(v(ctleoutp)-v(ctleoutn))/2
set rsource = "$&rsource"
ac lin 1 1g 1g
let csource = imag(2/(v(ctleoutp)-v(ctleoutn)))/(2*pi*1e9)
set csource = "$&csource"
alter rsourcep = $rsource
alter rsourcen = $rsource
alter csourcep = $csource
alter csourcen = $csource
ac lin 1 1g 1g
let cnode = imag(2/(v(inp)-v(inn)))/(2*pi*1e9)
let tau = $rsource*cnode
alter cslope = tau
let ohm = $rsource
let femto = 1e15*$csource
let nodefemto = 1e15*cnode
let pico = 1e12*tau
echo "ctle_output_ohm = $&ohm"
echo "ctle_output_ff = $&femto"
echo "input_node_ff = $&nodefemto"
echo "source_tau_ps = $&pico"
set worstinput = 0

* ----------------------------------------------------------------------------
* Search for the code nearest 375 ps
* ----------------------------------------------------------------------------
* As in the delay bench: five halving passes keep the highest code whose
* mean section delay stays under 375 ps, then that code and the next one up
* are compared by their largest distance from 375 ps.
set code = 0
set step = 16
set pass = 0
set best = -1
set bestmiss = 1e9
dowhile $pass < 7
  if $pass < 5
    let trial = $code + $step
  else
    if $pass = 5
      let trial = $code
    else
      let trial = $code + 1
    end
  end
  if trial gt 31
    let trial = 31
  end
  set trialv = "$&trial"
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

  tran 5p 10n 0 20p

  * Input against the recorded edge
  let inputerror = 1000*vecmax(abs(v(inp)-v(inn)-v(edge)))
  if inputerror gt $worstinput
    set worstinput = "$&inputerror"
  end
  let edgeswing = 1000*(vecmax(v(edge))-vecmin(v(edge)))
  set edgeswing = "$&edgeswing"

  * Edge check
  * Every tap must cross zero exactly once in each half, in the direction of
  * the input edge, and settle beyond a quarter of tap 0's level; a tap that
  * rings through zero, latches or stays near zero stops the bench. The
  * line's loss is judged by the cell's gain rows, not here.
  let n = length(time)
  let tedge = time[1,n-1]
  let inrise = (tedge ge 1n) and (tedge lt 5.5n)
  let infall = tedge ge 5.5n
  let x0 = v(inp)-v(inn)
  meas tran lvlhigh find x0 at=5.5n
  meas tran lvllow find x0 at=10n
  let lvl = 0.5*abs(lvlhigh)
  if abs(lvllow) lt abs(lvlhigh)
    let lvl = 0.5*abs(lvllow)
  end
  foreach tap 0 1 2 3 4
    if $tap = 0
      let x = v(inp)-v(inn)
    else
      let x = v(t{$tap}p)-v(t{$tap}n)
    end
    let side = x gt 0
    let turn = side[1,n-1] - side[0,n-2]
    let up = (turn gt 0.5) and inrise
    let down = (turn lt -0.5) and inrise
    let riseup = floor(mean(up)*length(up)+0.5)
    let risedown = floor(mean(down)*length(down)+0.5)
    let up = (turn gt 0.5) and infall
    let down = (turn lt -0.5) and infall
    let fallup = floor(mean(up)*length(up)+0.5)
    let falldown = floor(mean(down)*length(down)+0.5)
    meas tran xhigh find x at=5.5n
    meas tran xlow find x at=10n
    let clean = (riseup = 1) and (risedown = 0) and (fallup = 0) and (falldown = 1)
    let settled = (xhigh gt 0.5*lvl) and (xlow lt -0.5*lvl)
    if (clean = 0) or (settled = 0)
      echo "tap $tap at code $trialv is not a clean edge: $&riseup rising and $&risedown falling crossings from 1 to 5.5 ns, $&fallup rising and $&falldown falling after, levels $&xhigh and $&xlow V against tap 0's $&lvlhigh and $&lvllow V"
      quit 1
    end
    meas tran rise{$tap} when x=0 rise=1 from=1n to=5.5n
    meas tran fall{$tap} when x=0 fall=1 from=5.5n
  end
  let d1 = 0.5e12*((rise1-rise0)+(fall1-fall0))
  let d2 = 0.5e12*((rise2-rise1)+(fall2-fall1))
  let d3 = 0.5e12*((rise3-rise2)+(fall3-fall2))
  let d4 = 0.5e12*((rise4-rise3)+(fall4-fall3))
  let dtap = vector(4)
  let dtap[0] = d1
  let dtap[1] = d2
  let dtap[2] = d3
  let dtap[3] = d4
  let dmid = (vecmin(dtap)+vecmax(dtap))/2
  let miss = abs(vecmin(dtap)-375)
  if abs(vecmax(dtap)-375) gt miss
    let miss = abs(vecmax(dtap)-375)
  end
  echo "code $trialv delays $&d1 $&d2 $&d3 $&d4"

  if $pass < 5
    if dmid lt 375
      set code = $trialv
    end
    let half = $step/2
    set step = "$&half"
  else
    if ($best lt 0) or (miss lt $bestmiss)
      set best = $trialv
      set bestmiss = "$&miss"
      set bd1 = "$&d1"
      set bd2 = "$&d2"
      set bd3 = "$&d3"
      set bd4 = "$&d4"
      let supply = -1000*vdd#branch[n-1]
      set bsupply = "$&supply"
      meas tran t20 when x0=-1.2*lvl rise=1 from=1n to=5.5n
      meas tran t80 when x0=1.2*lvl rise=1 from=1n to=5.5n
      let edge = 1e12*(t80-t20)
      set bedge = "$&edge"
    end
  end
  let next = $pass + 1
  set pass = "$&next"
end

* ----------------------------------------------------------------------------
* Input check
* ----------------------------------------------------------------------------
* The loaded input must follow the recorded edge within 3 mV and within 3 %
* of its swing at every code tried, or the line is judged on another edge.
echo "input_error_mv = $worstinput"
if ($worstinput gt 3) or ($worstinput gt 0.03*$edgeswing)
  echo "the loaded input strays $worstinput mV from the recorded edge, against 3 mV and 3 % of its $edgeswing mV swing"
  quit 1
end

* ----------------------------------------------------------------------------
* Figures at the chosen code
* ----------------------------------------------------------------------------
let d = vector(4)
let d[0] = $bd1
let d[1] = $bd2
let d[2] = $bd3
let d[3] = $bd4
let dmin = vecmin(d)
let dmax = vecmax(d)
echo "line_code = $best"
echo "delay_min_ps = $&dmin"
echo "delay_max_ps = $&dmax"
echo "delay_error_ps = $bestmiss"
echo "input_edge_ps = $bedge"
echo "line_current_ma = $bsupply"
.endc

.end
