delay bench
* ============================================================================
* delay.sp    Tap-to-tap edge delay of the line with code search
* ============================================================================

.include ../spice/delay_line.sp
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
xtap0    inp  inn  sump sumn 0 0 0 0 0 0 gm2 vdd 0 tap_gm
xtap1    t1p  t1n  sump sumn 0 0 0 0 0 0 gm3 vdd 0 tap_gm
xtap2    t2p  t2n  sump sumn 0 0 0 0 0 0 gm4 vdd 0 tap_gm
xtap3    t3p  t3n  sump sumn 0 0 0 0 0 0 gm5 vdd 0 tap_gm
xtap4    t4p  t4n  sump sumn 0 0 0 0 0 0 gm6 vdd 0 tap_gm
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
* Search for the code nearest 375 ps
* ----------------------------------------------------------------------------
* Each pass sets the code, runs the edge pair and leaves the four section
* delays in d1..d4 (ps). The search keeps the highest code whose mean delay
* stays under 375 ps, then compares it with the next code up. Take the last
* crossing of each half, so that ringing ahead of an edge is not taken.
set code = 0
set step = 16
set pass = 0
set best = -1
set bestmean = 0
option klu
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

  tran 5p 16n 0 20p

  let x0 = v(inp)-v(inn)
  let x1 = v(t1p)-v(t1n)
  let x2 = v(t2p)-v(t2n)
  let x3 = v(t3p)-v(t3n)
  let x4 = v(t4p)-v(t4n)
  let r0 = -1
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  let f0 = -1
  let f1 = -1
  let f2 = -1
  let f3 = -1
  let f4 = -1
  meas tran r0 when x0=0 rise=last from=5n to=10.5n
  meas tran r1 when x1=0 rise=last from=5n to=10.5n
  meas tran r2 when x2=0 rise=last from=5n to=10.5n
  meas tran r3 when x3=0 rise=last from=5n to=10.5n
  meas tran r4 when x4=0 rise=last from=5n to=10.5n
  meas tran f0 when x0=0 fall=last from=10.5n
  meas tran f1 when x1=0 fall=last from=10.5n
  meas tran f2 when x2=0 fall=last from=10.5n
  meas tran f3 when x3=0 fall=last from=10.5n
  meas tran f4 when x4=0 fall=last from=10.5n
  let crossings = vector(10)
  let crossings[0] = r0
  let crossings[1] = r1
  let crossings[2] = r2
  let crossings[3] = r3
  let crossings[4] = r4
  let crossings[5] = f0
  let crossings[6] = f1
  let crossings[7] = f2
  let crossings[8] = f3
  let crossings[9] = f4
  if vecmin(crossings) lt 0
    echo "a zero crossing was not found at code $trialv"
    quit 1
  end
  let d1 = 0.5e12*((r1-r0)+(f1-f0))
  let d2 = 0.5e12*((r2-r1)+(f2-f1))
  let d3 = 0.5e12*((r3-r2)+(f3-f2))
  let d4 = 0.5e12*((r4-r3)+(f4-f3))
  let dmean = (d1+d2+d3+d4)/4
  echo "code $trialv delays $&d1 $&d2 $&d3 $&d4"

  if $pass < 5
    if dmean lt 375
      set code = $trialv
    end
    let half = $step/2
    set step = "$&half"
  else
    let miss = abs(dmean-375)
    let prev = $bestmean
    if ($best lt 0) or (miss lt abs(prev - 375))
      set best = $trialv
      set bestmean = "$&dmean"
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
echo "dly_code = $best"
echo "tap_delay_min_ps = $&dmin"
echo "tap_delay_max_ps = $&dmax"
echo "tap_spread_ps = $&smax"
echo "tap_delay_mean_ps = $bestmean"
echo "tap1_delay_ps = $bd1"
echo "tap2_delay_ps = $bd2"
echo "tap3_delay_ps = $bd3"
echo "tap4_delay_ps = $bd4"
.endc
.end
