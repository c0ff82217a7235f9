delay bench
* ============================================================================
* delay.sp    Tap-to-tap edge delay of the line with code search
* ============================================================================

.include ../spice/delay_line.sp
.include ../spice/delay_cell.sp
.include ../spice/line_common.sp
.include channel.sp

.param vsupply = {vdd}

* ----------------------------------------------------------------------------
* Supply and bias, as the lane connects them
* ----------------------------------------------------------------------------
vdd      vdd    0      {vsupply}
iref     vdd    iref   20u
xbias    iref   gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+        ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd 0 bias
rspare0  gm7    0      10k
rspare1  gm8    0      10k
rspare2  gm9    0      10k
rspare3  gm10   0      10k
rspare4  gm11   0      10k
rspare5  ir2    0      10k
rspare6  ir3    0      10k
rspare7  ir4    0      10k
rspare8  ir5    0      10k
rspare9  ir6    0      10k
rspare10 ir7    0      10k

* ----------------------------------------------------------------------------
* Photoreceiver, -3 to +3 and back, into the channel
* ----------------------------------------------------------------------------
* The source idles at the mid level until 1 ns, because the channel's
* coupling capacitors hold the level of the operating point. Ten symbols
* of -3, ten of +3, then -3, with 133 ps ramps (80 ps 20-80 %) centred on
* the symbol edges at 1, 6 and 11 ns.
vsrcp    srcp   0      pwl(0 0.9 933.3p 0.9 1066.7p 0.7 5933.3p 0.7
+                          6066.7p 1.1 10933.3p 1.1 11066.7p 0.7)
vsrcn    srcn   0      pwl(0 0.9 933.3p 0.9 1066.7p 1.1 5933.3p 1.1
+                          6066.7p 0.7 10933.3p 0.7 11066.7p 1.1)
xchannel srcp   srcn   padp   padn   channel

* ----------------------------------------------------------------------------
* Pads, termination and CTLE
* ----------------------------------------------------------------------------
xpadp    padp   corep  vdd    0      pad_esd
xpadn    padn   coren  vdd    0      pad_esd
xterm    corep  coren  vcm    vdd    0      term
xctle    corep  coren  inp    inn    ir0    gm0    vdd    0      ctle

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
vd4      dly4   0      0
vd3      dly3   0      0
vd2      dly2   0      0
vd1      dly1   0      0
vd0      dly0   0      0
xline    inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1 dly0
+        ir1 gm1 vdd 0 delay_line

* ----------------------------------------------------------------------------
* Five tap transconductors at weight 0 into the summer
* ----------------------------------------------------------------------------
xtap0    inp  inn  sump sumn 0 0 0 0 0 0 gm2 vdd 0 tap_gm  size={tap0_size}
xtap1    t1p  t1n  sump sumn 0 0 0 0 0 0 gm3 vdd 0 tap_gm  size={tap1_size}
xtap2    t2p  t2n  sump sumn 0 0 0 0 0 0 gm4 vdd 0 tap_gm  size={tap2_size}
xtap3    t3p  t3n  sump sumn 0 0 0 0 0 0 gm5 vdd 0 tap_gm  size={tap3_size}
xtap4    t4p  t4n  sump sumn 0 0 0 0 0 0 gm6 vdd 0 tap_gm  size={tap4_size}
xsum     sump sumn vdd 0 summer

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
let vsup = @vdd[dc]
set vs = "$&vsup"

* ----------------------------------------------------------------------------
* Search for the code that centres the taps on 375 ps
* ----------------------------------------------------------------------------
* Each pass sets the code, runs the edge pair and leaves the four section
* delays in d1..d4 (ps). Five halving passes find the highest code whose
* mid-range, the mean of the shortest and longest tap, stays under 375 ps.
* The last two passes compare that code with the next one up by the larger
* distance of the shortest and longest tap from 375 ps.
* A code that an earlier pass ran is not run again: those two passes take its
* four delays from that pass, because the same code gives the same transient.
let known  = vector(32)*0
let delays = vector(128)*0
set code = 0
set step = 16
set pass = 0
set best = -1
set bestmiss = 0
* Keep the default solver here: under KLU the search's repeated transients
* twice broke ngspice's heap at random (note 70), and KLU is no faster here.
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
  if known[trial]
    let d1 = delays[4*trial]
    let d2 = delays[4*trial+1]
    let d3 = delays[4*trial+2]
    let d4 = delays[4*trial+3]
  else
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

    tran 5p 16n 0 20p

    * Edge check
    * Every tap must cross zero exactly once in each half, in the direction of
    * the input edge, and settle beyond a fifth of tap 0's level on the far side.
    * A tap that rings through zero, latches or stays near zero stops the bench,
    * because any crossing taken from it would be a wrong delay. The margin is
    * small on purpose: offsets add up along the line and shift the levels.
    let n = length(time)
    let tedge = time[1,n-1]
    let inrise = (tedge ge 5n) and (tedge lt 10.5n)
    let infall = tedge ge 10.5n
    let x0 = v(inp)-v(inn)
    meas tran lvlhigh find x0 at=10.5n
    meas tran lvllow find x0 at=16n
    let lvl = 0.2*abs(lvlhigh)
    if abs(lvllow) lt abs(lvlhigh)
      let lvl = 0.2*abs(lvllow)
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
      meas tran xhigh find x at=10.5n
      meas tran xlow find x at=16n
      let clean = (riseup = 1) and (risedown = 0) and (fallup = 0) and (falldown = 1)
      let settled = (xhigh gt lvl) and (xlow lt -lvl)
      if (clean = 0) or (settled = 0)
        echo "tap $tap at code $trialv is not a clean edge: $&riseup rising and $&risedown falling crossings from 5 to 10.5 ns, $&fallup rising and $&falldown falling after, levels $&xhigh and $&xlow V against tap 0's $&lvlhigh and $&lvllow V"
        quit 1
      end
      meas tran rise{$tap} when x=0 rise=1 from=5n to=10.5n
      meas tran fall{$tap} when x=0 fall=1 from=10.5n
    end
    let d1 = 0.5e12*((rise1-rise0)+(fall1-fall0))
    let d2 = 0.5e12*((rise2-rise1)+(fall2-fall1))
    let d3 = 0.5e12*((rise3-rise2)+(fall3-fall2))
    let d4 = 0.5e12*((rise4-rise3)+(fall4-fall3))
    let known[trial] = 1
    let delays[4*trial]   = d1
    let delays[4*trial+1] = d2
    let delays[4*trial+2] = d3
    let delays[4*trial+3] = d4
  end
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
    end
  end
  let next = $pass + 1
  set pass = "$&next"
end

* ----------------------------------------------------------------------------
* Figures at the chosen code
* ----------------------------------------------------------------------------
let d = vector(4)
let d[0] = $bd1
let d[1] = $bd2
let d[2] = $bd3
let d[3] = $bd4
let spread = vector(3)
let spread[0] = abs(d[1]-d[0])
let spread[1] = abs(d[2]-d[1])
let spread[2] = abs(d[3]-d[2])
let dmin = vecmin(d)
let dmax = vecmax(d)
let smax = vecmax(spread)
let dmean = mean(d)
echo "dly_code = $best"
echo "tap_delay_min_ps = $&dmin"
echo "tap_delay_max_ps = $&dmax"
echo "tap_spread_ps = $&smax"
echo "tap_delay_mean_ps = $&dmean"
echo "tap1_delay_ps = $bd1"
echo "tap2_delay_ps = $bd2"
echo "tap3_delay_ps = $bd3"
echo "tap4_delay_ps = $bd4"
.endc
.end
