demux bench
* ============================================================================
* demux.sp    Capture margins, bit order and current of the demux
* ============================================================================

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
.param skew_even_late  = 0
.param skew_even_early = 0
.param skew_odd_late   = 0
.param skew_odd_early  = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply vdd    0 {vdd}
vdrive  vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------
* The 1 GHz source crosses mid-rail at 1 ns, 2 ns and so on.
vclock     clocksource 0 pulse(0 {vdd} 0.98n 40p 40p 460p 1n)
xclockone  clocksource 0 0 vbench vbench clockmiddle sky130_fd_sc_hd__inv_2
xclocktwo  clockmiddle 0 0 vbench vbench clk         sky130_fd_sc_hd__inv_4
* Release reset midway between clock edges, so that the first count of the
* divider does not hang on its recovery time.
vreset     resetsource 0 pwl(0 0 2.68n 0 2.72n {vdd})
xreset     resetsource 0 0 vbench vbench rst         sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Slicer outputs
* ----------------------------------------------------------------------------
* Each source is the inverse of its pattern, since a kit inverter drives the pin.
* Even symbols change 256 ps after their clock edge at the source and odd symbols
* 756 ps after, which leaves about 250 ps and 750 ps at the pins. The swept
* inputs d0, d1, d4 and d5 are written 700 ps early and delayed by 700 ps plus
* their skew, because a PWL source takes no negative delay.
vdata0 datasource0 0 pwl(
+ 0 {vdd}  6.54n {vdd}  6.58n 0  7.54n 0  7.58n {vdd}  12.54n {vdd}
+ 12.58n 0  14.54n 0  14.58n {vdd}  18.54n {vdd}  18.58n 0  19.54n 0
+ 19.58n {vdd}  20.54n {vdd}  20.58n 0  21.54n 0  21.58n {vdd}  24.54n {vdd}
+ 24.58n 0  28.54n 0  28.58n {vdd}  30.54n {vdd}  30.58n 0  31.54n 0
+ 31.58n {vdd}  34.54n {vdd}  34.58n 0  35.54n 0  35.58n {vdd}  36.54n {vdd}
+ 36.58n 0  38.54n 0  38.58n {vdd}  40.54n {vdd}  40.58n 0  43.54n 0
+ 43.58n {vdd}  44.54n {vdd}  44.58n 0  45.54n 0  45.58n {vdd}  46.54n {vdd}
+ 46.58n 0  47.54n 0  47.58n {vdd}  49.54n {vdd}  49.58n 0  54.54n 0
+ 54.58n {vdd}  55.54n {vdd}  55.58n 0  56.54n 0  56.58n {vdd}  60.54n {vdd}
+ 60.58n 0  63.54n 0  63.58n {vdd}
+ ) td={700p + skew_even_late}
vdata1 datasource1 0 pwl(
+ 0 0  1.54n 0  1.58n {vdd}  2.54n {vdd}  2.58n 0  3.54n 0
+ 3.58n {vdd}  6.54n {vdd}  6.58n 0  10.54n 0  10.58n {vdd}  12.54n {vdd}
+ 12.58n 0  13.54n 0  13.58n {vdd}  16.54n {vdd}  16.58n 0  17.54n 0
+ 17.58n {vdd}  18.54n {vdd}  18.58n 0  20.54n 0  20.58n {vdd}  22.54n {vdd}
+ 22.58n 0  25.54n 0  25.58n {vdd}  26.54n {vdd}  26.58n 0  27.54n 0
+ 27.58n {vdd}  28.54n {vdd}  28.58n 0  29.54n 0  29.58n {vdd}  31.54n {vdd}
+ 31.58n 0  36.54n 0  36.58n {vdd}  37.54n {vdd}  37.58n 0  38.54n 0
+ 38.58n {vdd}  42.54n {vdd}  42.58n 0  45.54n 0  45.58n {vdd}  48.54n {vdd}
+ 48.58n 0  49.54n 0  49.58n {vdd}  51.54n {vdd}  51.58n 0  52.54n 0
+ 52.58n {vdd}  54.54n {vdd}  54.58n 0  56.54n 0  56.58n {vdd}  57.54n {vdd}
+ 57.58n 0  59.54n 0  59.58n {vdd}  60.54n {vdd}  60.58n 0  61.54n 0
+ 61.58n {vdd}  62.54n {vdd}  62.58n 0
+ ) td={700p + skew_even_early}
vdata2 datasource2 0 pwl(
+ 0 0  3.24n 0  3.28n {vdd}  5.24n {vdd}  5.28n 0  8.24n 0
+ 8.28n {vdd}  9.24n {vdd}  9.28n 0  10.24n 0  10.28n {vdd}  11.24n {vdd}
+ 11.28n 0  12.24n 0  12.28n {vdd}  14.24n {vdd}  14.28n 0  19.24n 0
+ 19.28n {vdd}  20.24n {vdd}  20.28n 0  21.24n 0  21.28n {vdd}  25.24n {vdd}
+ 25.28n 0  28.24n 0  28.28n {vdd}  31.24n {vdd}  31.28n 0  32.24n 0
+ 32.28n {vdd}  34.24n {vdd}  34.28n 0  35.24n 0  35.28n {vdd}  37.24n {vdd}
+ 37.28n 0  39.24n 0  39.28n {vdd}  40.24n {vdd}  40.28n 0  42.24n 0
+ 42.28n {vdd}  43.24n {vdd}  43.28n 0  44.24n 0  44.28n {vdd}  45.24n {vdd}
+ 45.28n 0  47.24n 0  47.28n {vdd}  48.24n {vdd}  48.28n 0  52.24n 0
+ 52.28n {vdd}  53.24n {vdd}  53.28n 0  55.24n 0  55.28n {vdd}  58.24n {vdd}
+ 58.28n 0  60.24n 0  60.28n {vdd}  61.24n {vdd}  61.28n 0  62.24n 0
+ 62.28n {vdd}  64.24n {vdd}  64.28n 0
+ )
vdata3 datasource3 0 pwl(
+ 0 {vdd}  2.24n {vdd}  2.28n 0  3.24n 0  3.28n {vdd}  7.24n {vdd}
+ 7.28n 0  10.24n 0  10.28n {vdd}  13.24n {vdd}  13.28n 0  14.24n 0
+ 14.28n {vdd}  16.24n {vdd}  16.28n 0  17.24n 0  17.28n {vdd}  19.24n {vdd}
+ 19.28n 0  21.24n 0  21.28n {vdd}  22.24n {vdd}  22.28n 0  24.24n 0
+ 24.28n {vdd}  25.24n {vdd}  25.28n 0  26.24n 0  26.28n {vdd}  27.24n {vdd}
+ 27.28n 0  29.24n 0  29.28n {vdd}  30.24n {vdd}  30.28n 0  34.24n 0
+ 34.28n {vdd}  35.24n {vdd}  35.28n 0  37.24n 0  37.28n {vdd}  40.24n {vdd}
+ 40.28n 0  42.24n 0  42.28n {vdd}  43.24n {vdd}  43.28n 0  44.24n 0
+ 44.28n {vdd}  46.24n {vdd}  46.28n 0  47.24n 0  47.28n {vdd}  48.24n {vdd}
+ 48.28n 0  51.24n 0  51.28n {vdd}  52.24n {vdd}  52.28n 0  55.24n 0
+ 55.28n {vdd}  57.24n {vdd}  57.28n 0  59.24n 0  59.28n {vdd}  61.24n {vdd}
+ 61.28n 0  62.24n 0  62.28n {vdd}  63.24n {vdd}  63.28n 0  64.24n 0
+ 64.28n {vdd}
+ )
vdata4 datasource4 0 pwl(
+ 0 0  3.04n 0  3.08n {vdd}  4.04n {vdd}  4.08n 0  6.04n 0
+ 6.08n {vdd}  7.04n {vdd}  7.08n 0  8.04n 0  8.08n {vdd}  9.04n {vdd}
+ 9.08n 0  11.04n 0  11.08n {vdd}  12.04n {vdd}  12.08n 0  16.04n 0
+ 16.08n {vdd}  17.04n {vdd}  17.08n 0  19.04n 0  19.08n {vdd}  22.04n {vdd}
+ 22.08n 0  24.04n 0  24.08n {vdd}  25.04n {vdd}  25.08n 0  26.04n 0
+ 26.08n {vdd}  28.04n {vdd}  28.08n 0  29.04n 0  29.08n {vdd}  30.04n {vdd}
+ 30.08n 0  33.04n 0  33.08n {vdd}  34.04n {vdd}  34.08n 0  37.04n 0
+ 37.08n {vdd}  39.04n {vdd}  39.08n 0  41.04n 0  41.08n {vdd}  43.04n {vdd}
+ 43.08n 0  44.04n 0  44.08n {vdd}  45.04n {vdd}  45.08n 0  46.04n 0
+ 46.08n {vdd}  47.04n {vdd}  47.08n 0  48.04n 0  48.08n {vdd}  49.04n {vdd}
+ 49.08n 0  56.04n 0  56.08n {vdd}  62.04n {vdd}  62.08n 0  63.04n 0
+ 63.08n {vdd}
+ ) td={700p + skew_odd_late}
vdata5 datasource5 0 pwl(
+ 0 {vdd}  4.04n {vdd}  4.08n 0  6.04n 0  6.08n {vdd}  7.04n {vdd}
+ 7.08n 0  8.04n 0  8.08n {vdd}  10.04n {vdd}  10.08n 0  11.04n 0
+ 11.08n {vdd}  12.04n {vdd}  12.08n 0  15.04n 0  15.08n {vdd}  16.04n {vdd}
+ 16.08n 0  19.04n 0  19.08n {vdd}  21.04n {vdd}  21.08n 0  23.04n 0
+ 23.08n {vdd}  25.04n {vdd}  25.08n 0  26.04n 0  26.08n {vdd}  27.04n {vdd}
+ 27.08n 0  28.04n 0  28.08n {vdd}  29.04n {vdd}  29.08n 0  30.04n 0
+ 30.08n {vdd}  31.04n {vdd}  31.08n 0  38.04n 0  38.08n {vdd}  44.04n {vdd}
+ 44.08n 0  45.04n 0  45.08n {vdd}  50.04n {vdd}  50.08n 0  52.04n 0
+ 52.08n {vdd}  56.04n {vdd}  56.08n 0  57.04n 0  57.08n {vdd}  58.04n {vdd}
+ 58.08n 0  59.04n 0  59.08n {vdd}  62.04n {vdd}  62.08n 0
+ ) td={700p + skew_odd_early}
vdata6 datasource6 0 pwl(
+ 0 {vdd}  3.74n {vdd}  3.78n 0  5.74n 0  5.78n {vdd}  7.74n {vdd}
+ 7.78n 0  8.74n 0  8.78n {vdd}  9.74n {vdd}  9.78n 0  10.74n 0
+ 10.78n {vdd}  11.74n {vdd}  11.78n 0  12.74n 0  12.78n {vdd}  13.74n {vdd}
+ 13.78n 0  20.74n 0  20.78n {vdd}  26.74n {vdd}  26.78n 0  27.74n 0
+ 27.78n {vdd}  32.74n {vdd}  32.78n 0  34.74n 0  34.78n {vdd}  38.74n {vdd}
+ 38.78n 0  39.74n 0  39.78n {vdd}  40.74n {vdd}  40.78n 0  41.74n 0
+ 41.78n {vdd}  44.74n {vdd}  44.78n 0  48.74n 0  48.78n {vdd}  50.74n {vdd}
+ 50.78n 0  51.74n 0  51.78n {vdd}  54.74n {vdd}  54.78n 0  55.74n 0
+ 55.78n {vdd}  56.74n {vdd}  56.78n 0  58.74n 0  58.78n {vdd}  60.74n {vdd}
+ 60.78n 0  63.74n 0  63.78n {vdd}  64.74n {vdd}  64.78n 0
+ )
xdata0 datasource0 0 0 vbench vbench d0 sky130_fd_sc_hd__inv_2
xdata1 datasource1 0 0 vbench vbench d1 sky130_fd_sc_hd__inv_2
xdata2 datasource2 0 0 vbench vbench d2 sky130_fd_sc_hd__inv_2
xdata3 datasource3 0 0 vbench vbench d3 sky130_fd_sc_hd__inv_2
xdata4 datasource4 0 0 vbench vbench d4 sky130_fd_sc_hd__inv_2
xdata5 datasource5 0 0 vbench vbench d5 sky130_fd_sc_hd__inv_2
xdata6 datasource6 0 0 vbench vbench d6 sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut d0 d1 d2 d3 d4 d5 d6 clk rst
+ out0 out1 out2 out3 out4 out5 out6
+ out7 out8 out9 out10 out11 out12 out13
+ out14 out15 out16 out17 out18 out19 out20
+ out21 out22 out23 out24 out25 out26 out27
+ clk250 vdd 0 demux

* ----------------------------------------------------------------------------
* Wire and next-stage loads
* ----------------------------------------------------------------------------
cwire_d0     d0     0 10f
cwire_d1     d1     0 10f
cwire_d2     d2     0 10f
cwire_d3     d3     0 10f
cwire_d4     d4     0 10f
cwire_d5     d5     0 10f
cwire_d6     d6     0 10f
cwire_clk    clk    0 10f
cwire_rst    rst    0 10f
cwire_clk250 clk250 0 20f
cwire_out0   out0   0 10f
cwire_out1   out1   0 10f
cwire_out2   out2   0 10f
cwire_out3   out3   0 10f
cwire_out4   out4   0 10f
cwire_out5   out5   0 10f
cwire_out6   out6   0 10f
cwire_out7   out7   0 10f
cwire_out8   out8   0 10f
cwire_out9   out9   0 10f
cwire_out10  out10  0 10f
cwire_out11  out11  0 10f
cwire_out12  out12  0 10f
cwire_out13  out13  0 10f
cwire_out14  out14  0 10f
cwire_out15  out15  0 10f
cwire_out16  out16  0 10f
cwire_out17  out17  0 10f
cwire_out18  out18  0 10f
cwire_out19  out19  0 10f
cwire_out20  out20  0 10f
cwire_out21  out21  0 10f
cwire_out22  out22  0 10f
cwire_out23  out23  0 10f
cwire_out24  out24  0 10f
cwire_out25  out25  0 10f
cwire_out26  out26  0 10f
cwire_out27  out27  0 10f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Patterns sent
* ----------------------------------------------------------------------------
compose pattern0 values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
compose pattern1 values 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1
compose pattern2 values 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1
compose pattern3 values 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0
compose pattern4 values 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
compose pattern5 values 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1
compose pattern6 values 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1
let nsymbols   = 64
let nwords     = 14
let firstword  = 3
let sweepwords = 5
let period     = 1e-9
let step       = 20e-12
let stop       = 3e-9 + 4*period*nwords
let sweepstop  = 3e-9 + 4*period*sweepwords
let lagmin     = -6
let lagmax     = 10

* ----------------------------------------------------------------------------
* Results kept across runs
* ----------------------------------------------------------------------------
* Vectors made before the first analysis live in the constant plot, which every
* later run still sees.
let failures     = 0
let vhalf        = 0
let sampleone    = 0
let riseone      = 0
let clockone     = 0
let phase        = 0
let capturedelay = 0
let shiftdelay   = 0
let latchdelay   = 0
let capturefall  = 0
let loadphase    = 0
let supplymean   = 0
let errors       = 0
let checked      = 0
let count        = 0
let best         = 0
let mismatches   = 0
let iteration    = 0
let search       = 0
let skew         = 0
let lag          = vector(2)*0
let lagerrors    = vector(lagmax - lagmin + 1)*0
let bits         = vector(28*nwords)*0
let searchinput  = vector(4)
let searchinput[0] = 0
let searchinput[1] = 1
let searchinput[2] = 4
let searchinput[3] = 5
let decisionrise = vector(4)*0
let decisionfall = vector(4)*0
let lower        = vector(4)*0
let upper        = vector(4)*0
let trial        = vector(4)*0
let crossrise    = vector(4)*0
let crossfall    = vector(4)*0

save v(clk) v(clk250) v(d0) v(d1) v(d4) v(d5) v(xdut.clock) v(xdut.capture0) v(xdut.sample0_3) v(xdut.sample4_2) i(vsupply) v(vdd) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20) v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27)

* ----------------------------------------------------------------------------
* Nominal run
* ----------------------------------------------------------------------------
tran $&step $&stop
let vhalf = 0.5*v(vdd)[0]

let sampletime = -1
meas tran sampletime when v(clk250)=$&vhalf fall=1
let risetime = -1
meas tran risetime when v(clk250)=$&vhalf rise=1
let clocktime = -1
meas tran clocktime when v(clk)=$&vhalf rise=1
let clockdelayed = -1
meas tran clockdelayed when v(xdut.clock)=$&vhalf rise=1
let shiftchange = -1
meas tran shiftchange when v(xdut.sample4_2)=$&vhalf cross=1 td=10n
let latchchange = -1
meas tran latchchange when v(xdut.sample0_3)=$&vhalf cross=1 td=10n
let capturechange = -1
meas tran capturechange when v(xdut.capture0)=$&vhalf cross=1 td=10n
let supply = 1
meas tran supply avg i(vsupply) from=11n to=43n
if sampletime lt 0 | risetime lt 0 | clocktime lt 0 | clockdelayed lt 0 | supply gt 0
  let failures = failures + 1
end
if shiftchange lt 0 | latchchange lt 0 | capturechange lt 0
  let failures = failures + 1
end
let sampleone  = sampletime
let riseone    = risetime
let clockone   = clocktime
let supplymean = supply

let search = 0
while search lt 4
  let input = searchinput[search]
  let datarise = -1
  meas tran datarise when v(d{$&input})=$&vhalf rise=1
  let datafall = -1
  meas tran datafall when v(d{$&input})=$&vhalf fall=1
  if datarise lt 0 | datafall lt 0
    let failures = failures + 1
  end
  let crossrise[search] = datarise
  let crossfall[search] = datafall
  let search = search + 1
end

* Phases within one period, referred to the clock pin
let search = 0
while search lt 4
  let odd = 0.5*period*(search gt 1)
  let phase = crossrise[search] - clockone - odd
  let decisionrise[search] = phase - period*floor(phase/period)
  let phase = crossfall[search] - clockone - odd
  let decisionfall[search] = phase - period*floor(phase/period)
  let search = search + 1
end
let phase = clockdelayed - clockone
let capturedelay = phase - period*floor(phase/period)
let phase = shiftchange - clockdelayed
let shiftdelay = phase - period*floor(phase/period)
let phase = latchchange - clockdelayed
let latchdelay = phase - period*floor(phase/period)
let phase = capturechange - clockdelayed - 0.5*period
let capturefall = phase - period*floor(phase/period)
let phase = riseone - clockdelayed
let loadphase = phase - period*floor(phase/period)

* Read every word at the falling clk250 edge
linearize
let word = 0
while word lt nwords
  let index = floor((sampleone + 4*period*word)/step + 0.5)
  let bit = 0
  while bit lt 28
    let bits[28*word + bit] = v(out{$&bit})[index] gt vhalf
    let bit = bit + 1
  end
  let word = word + 1
end

* Lag of each group of inputs, in symbols
let group = 0
while group lt 2
  let lagtry = lagmin
  while lagtry le lagmax
    let count = 0
    let input = 4*group
    while input lt 4 + 3*group
      let word = firstword - 1
      while word lt nwords
        let k = 0
        while k lt 4
          let symbol = 4*word + k - lagtry
          if symbol ge 0 & symbol lt nsymbols
            let count = count + (bits[28*word + 4*input + k] ne pattern{$&input}[symbol])
          else
            let count = count + 1
          end
          let k = k + 1
        end
        let word = word + 1
      end
      let input = input + 1
    end
    let lagerrors[lagtry - lagmin] = count
    let lagtry = lagtry + 1
  end
  let best = vecmin(lagerrors)
  let lagtry = lagmin
  while lagtry le lagmax
    if lagerrors[lagtry - lagmin] = best
      let lag[group] = lagtry
      let lagtry = lagmax
    end
    let lagtry = lagtry + 1
  end
  let errors = errors + best
  let group = group + 1
end
let checked = nwords - firstword + 1

* ----------------------------------------------------------------------------
* Capture search
* ----------------------------------------------------------------------------
* Four bisections run side by side: d0 and d4 arrive later, d1 and d5 earlier,
* until the word is wrong. The first run puts every input at its far end, which
* must fail, or the search has no edge to find.
let upper[0] =  700e-12
let upper[1] = -700e-12
let upper[2] =  700e-12
let upper[3] = -700e-12
let trial = upper
let iteration = 0
while iteration lt 8
  let skew = trial[0]
  alterparam skew_even_late = $&skew
  let skew = trial[1]
  alterparam skew_even_early = $&skew
  let skew = trial[2]
  alterparam skew_odd_late = $&skew
  let skew = trial[3]
  alterparam skew_odd_early = $&skew
  reset
  destroy all
  tran $&step $&sweepstop
  linearize
  let search = 0
  while search lt 4
    let input = searchinput[search]
    let mismatches = 0
    let word = firstword - 1
    while word lt sweepwords
      let index = floor((sampleone + 4*period*word)/step + 0.5)
      let k = 0
      while k lt 4
        let symbol = 4*word + k - lag[search gt 1]
        let bit = 4*input + k
        let mismatches = mismatches + ((v(out{$&bit})[index] gt vhalf) ne pattern{$&input}[symbol])
        let k = k + 1
      end
      let word = word + 1
    end
    if iteration = 0
      if mismatches = 0
        let failures = failures + 1
      end
    else
      if mismatches = 0
        let lower[search] = trial[search]
      else
        let upper[search] = trial[search]
      end
    end
    let trial[search] = 0.5*(lower[search] + upper[search])
    let search = search + 1
  end
  let iteration = iteration + 1
end

* ----------------------------------------------------------------------------
* Margins
* ----------------------------------------------------------------------------
* Slicer outputs settle between 150 ps and 350 ps after their clock edge. The
* later data edge sets the setup margin, the earlier one the hold margin.
let setupeven = decisionrise[0] - 350e-12 + lower[0]
if decisionfall[0] gt decisionrise[0]
  let setupeven = decisionfall[0] - 350e-12 + lower[0]
end
let holdeven = 150e-12 - decisionrise[1] - lower[1]
if decisionfall[1] lt decisionrise[1]
  let holdeven = 150e-12 - decisionfall[1] - lower[1]
end
let setupodd = decisionrise[2] - 350e-12 + lower[2]
if decisionfall[2] gt decisionrise[2]
  let setupodd = decisionfall[2] - 350e-12 + lower[2]
end
let holdodd = 150e-12 - decisionrise[3] - lower[3]
if decisionfall[3] lt decisionrise[3]
  let holdodd = 150e-12 - decisionfall[3] - lower[3]
end

* Setup and hold of the odd capture flip-flop, at the buffered clock
let flopsetup = 0.5*period + capturedelay - (setupodd + 350e-12)
let flophold  = 0.5*period + (150e-12 - holdodd) - capturedelay

* Word register, shift stages and retiming latch
let loadsetup = loadphase - shiftdelay - flopsetup
if latchdelay gt shiftdelay
  let loadsetup = loadphase - latchdelay - flopsetup
end
let loadhold = period - loadphase + shiftdelay - flophold
if latchdelay lt shiftdelay
  let loadhold = period - loadphase + latchdelay - flophold
end
let latchhold = capturefall - flophold
let shiftsetup = period - shiftdelay - flopsetup
if latchdelay gt shiftdelay
  let shiftsetup = period - latchdelay - flopsetup
end
let shifthold = shiftdelay - flophold
if latchdelay lt shiftdelay
  let shifthold = latchdelay - flophold
end

let setupworst = setupeven
if setupodd lt setupworst
  let setupworst = setupodd
end
if loadsetup lt setupworst
  let setupworst = loadsetup
end
if shiftsetup lt setupworst
  let setupworst = shiftsetup
end
let holdworst = holdeven
if holdodd lt holdworst
  let holdworst = holdodd
end
if loadhold lt holdworst
  let holdworst = loadhold
end
if latchhold lt holdworst
  let holdworst = latchhold
end
if shifthold lt holdworst
  let holdworst = shifthold
end

* Latency from the decision of the earliest and the latest sample to out*
let latencyfirst = riseone - clockone + period*lag[0] + shiftdelay - decisionrise[0]
let latencylast  = riseone - clockone + period*(lag[1] - 3.5) + shiftdelay - decisionrise[2]

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if failures gt 0
  echo Error: $&failures measures or searches of the demux bench failed
end
let words_checked    = checked
let decision_even_ps = 1e12*decisionrise[0]
let decision_odd_ps  = 1e12*decisionrise[2]
let setup_even_ps    = 1e12*setupeven
let hold_even_ps     = 1e12*holdeven
let setup_odd_ps     = 1e12*setupodd
let hold_odd_ps      = 1e12*holdodd
let load_setup_ps    = 1e12*loadsetup
let load_hold_ps     = 1e12*loadhold
let latch_hold_ps    = 1e12*latchhold
let shift_setup_ps   = 1e12*shiftsetup
let shift_hold_ps    = 1e12*shifthold
let setup_margin_ps  = 1e12*setupworst
let hold_margin_ps   = 1e12*holdworst
let lag_even         = lag[0]
let lag_odd          = lag[1]
let latency_first_ns = 1e9*latencyfirst
let latency_last_ns  = 1e9*latencylast
let current_ma       = -1e3*supplymean
print errors words_checked
print decision_even_ps decision_odd_ps
print setup_even_ps hold_even_ps setup_odd_ps hold_odd_ps
print load_setup_ps load_hold_ps latch_hold_ps shift_setup_ps shift_hold_ps
print setup_margin_ps hold_margin_ps
print lag_even lag_odd latency_first_ns latency_last_ns
print current_ma
.endc

.end
