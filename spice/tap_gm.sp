* ============================================================================
* tap_gm.sp    Signed 5-bit FIR tap transconductor
* ============================================================================

.subckt tap_gm inp inn outp outn w5 w4 w3 w2 w1 w0 ibias vdd vss

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------
* Unit w=4 l=1. The ratio 26/4 holds each input side (26.0 um) at the
* replica's density, 318 uA from the 49 uA gm pin at tt.
mbias     ibias ibias vss   vss sky130_fd_pr__nfet_01v8  w=4  l=1  m=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58                  $ 4 units, 0.15 V overdrive
mtailp    sp    ibias vss   vss sky130_fd_pr__nfet_01v8  w=4  l=1  m=26
+ ad=1.16  as=1.16  pd=8.58  ps=8.58                  $ 26 units, 318 uA
mtailn    sn    ibias vss   vss sky130_fd_pr__nfet_01v8  w=4  l=1  m=26
+ ad=1.16  as=1.16  pd=8.58  ps=8.58                  $ 26 units, 318 uA

* ----------------------------------------------------------------------------
* Output bleed
* ----------------------------------------------------------------------------
* Feed part of each side's current from vdd to lift the summing node. Below
* about 1.12 V at ss the commutators fall into triode and hang the switch
* network's capacitance on the summing node.
mbleedref pbias ibias vss   vss sky130_fd_pr__nfet_01v8  w=4  l=1  m=4
+ ad=1.16  as=1.16  pd=8.58  ps=8.58                  $ 4 units, 49 uA
mbleeddio pbias pbias vdd   vdd sky130_fd_pr__pfet_01v8  w=2  l=0.5  m=4
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                  $ 0.3 V overdrive at 12 uA a unit
mbleedp   outp  pbias vdd   vdd sky130_fd_pr__pfet_01v8  w=2  l=0.5  m=4
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                  $ 49 uA
mbleedn   outn  pbias vdd   vdd sky130_fd_pr__pfet_01v8  w=2  l=0.5  m=4
+ ad=0.58  as=0.58  pd=4.58  ps=4.58                  $ 49 uA

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
xdegen  sp  sn  vss  sky130_fd_pr__res_high_po  w=5.73  l=1.8  mult=1   $ 175 ohm, same poly as the load

* ----------------------------------------------------------------------------
* Input pair, half-unit w=0.42
* ----------------------------------------------------------------------------
* Every bit is split into a straight half A and a switched half B. Half A of
* all bits shares its nodes and is one device. A bit that is off crosses its
* half B, so the bit's signal cancels while its current stays in both outputs.
minap     ap    inp   sp    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=31
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ half A, 31 units
minan     an    inn   sn    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=31
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ half A, 31 units
minbp4    bp4   inp   sp    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 4 half B
minbn4    bn4   inn   sn    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 4 half B
minbp3    bp3   inp   sp    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 3 half B
minbn3    bn3   inn   sn    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 3 half B
minbp2    bp2   inp   sp    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=4
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 2 half B
minbn2    bn2   inn   sn    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=4
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 2 half B
minbp1    bp1   inp   sp    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=2
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 1 half B
minbn1    bn1   inn   sn    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=2
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 1 half B
minbp0    bp0   inp   sp    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 0 half B
minbn0    bn0   inn   sn    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 0 half B

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Every half-unit drains through its own w=0.42 switch, half A's always on,
* so that all halves see the same drain drop. Unequal drops move the currents
* through the short devices' output conductance and spoil code 0.
monp      ap    vdd   da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=31
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ half A, 31 units
monn      an    vdd   db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=31
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ half A, 31 units
msp4      bp4   w4    da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 4, 16 units
mxp4      bp4   w4b   db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 4, 16 units
msn4      bn4   w4    db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 4, 16 units
mxn4      bn4   w4b   da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=16
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 4, 16 units
msp3      bp3   w3    da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 3, 8 units
mxp3      bp3   w3b   db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 3, 8 units
msn3      bn3   w3    db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 3, 8 units
mxn3      bn3   w3b   da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=8
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 3, 8 units
msp2      bp2   w2    da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=4
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 2, 4 units
mxp2      bp2   w2b   db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=4
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 2, 4 units
msn2      bn2   w2    db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=4
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 2, 4 units
mxn2      bn2   w2b   da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=4
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 2, 4 units
msp1      bp1   w1    da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=2
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 1, 2 units
mxp1      bp1   w1b   db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=2
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 1, 2 units
msn1      bn1   w1    db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=2
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 1, 2 units
mxn1      bn1   w1b   da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  m=2
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 1, 2 units
msp0      bp0   w0    da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 0, 1 unit
mxp0      bp0   w0b   db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 0, 1 unit
msn0      bn0   w0    db    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 0, 1 unit
mxn0      bn0   w0b   da    vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ bit 0, 1 unit

* ----------------------------------------------------------------------------
* Sign commutator
* ----------------------------------------------------------------------------
* The input pair inverts, so the positive weight routes da to outn.
mpos1     outn  w5b   da    vss sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.6  ps=10.6                  $ 318 uA, light on the summing node
mpos2     outp  w5b   db    vss sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.6  ps=10.6                  $ 318 uA, light on the summing node
mneg1     outp  w5    da    vss sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.6  ps=10.6                  $ 318 uA, light on the summing node
mneg2     outn  w5    db    vss sky130_fd_pr__nfet_01v8  w=5  l=0.15
+ ad=1.45  as=1.45  pd=10.6  ps=10.6                  $ 318 uA, light on the summing node

* ----------------------------------------------------------------------------
* Weight inverters
* ----------------------------------------------------------------------------
mi5n      w5b   w5    vss   vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ static, minimum
mi5p      w5b   w5    vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+ ad=0.244  as=0.244  pd=2.26  ps=2.26                $ static, twice the nfet
mi4n      w4b   w4    vss   vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ static, minimum
mi4p      w4b   w4    vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+ ad=0.244  as=0.244  pd=2.26  ps=2.26                $ static, twice the nfet
mi3n      w3b   w3    vss   vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ static, minimum
mi3p      w3b   w3    vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+ ad=0.244  as=0.244  pd=2.26  ps=2.26                $ static, twice the nfet
mi2n      w2b   w2    vss   vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ static, minimum
mi2p      w2b   w2    vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+ ad=0.244  as=0.244  pd=2.26  ps=2.26                $ static, twice the nfet
mi1n      w1b   w1    vss   vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ static, minimum
mi1p      w1b   w1    vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+ ad=0.244  as=0.244  pd=2.26  ps=2.26                $ static, twice the nfet
mi0n      w0b   w0    vss   vss sky130_fd_pr__nfet_01v8  w=0.42  l=0.15
+ ad=0.122  as=0.122  pd=1.42  ps=1.42                $ static, minimum
mi0p      w0b   w0    vdd   vdd sky130_fd_pr__pfet_01v8  w=0.84  l=0.15
+ ad=0.244  as=0.244  pd=2.26  ps=2.26                $ static, twice the nfet

.ends tap_gm
