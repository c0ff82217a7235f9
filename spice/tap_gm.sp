* ============================================================================
* tap_gm.sp    Signed 5-bit FIR tap transconductor
* ============================================================================

* ----------------------------------------------------------------------------
* Full scale by position
* ----------------------------------------------------------------------------
* A size is a full-scale gain against the first lane's equal taps, which
* trained near (-8, 31, 0, 2, 0). The main tap carries the cursor, the inner
* taps (0 and 2) have twice the reach that the pre-cursor used, the outer
* taps a third of the old range for post-cursors that used two codes.
.param main_size  = {4/3}
.param inner_size = 0.5
.param outer_size = 0.3

* size by tap position
.param tap0_size  = {inner_size}
.param tap1_size  = {main_size}
.param tap2_size  = {inner_size}
.param tap3_size  = {outer_size}
.param tap4_size  = {outer_size}

.subckt tap_gm inp inn outp outn w5 w4 w3 w2 w1 w0 ibias vdd vss size=1
* A tap below size 1 keeps its input units and select switches at the size-1
* widths at a lower current density: the linear range holds on the larger
* degeneration and the line's load stays as it was.
* The cascodes keep fingers near 4 um at every size: the lvt model's bin
* for 1.2 um fingers gives a negative Pclm (design failures, note 91).
.param unit     = {0.42*max(size, 1)}
.param gate     = {5*max(size, 1)}
.param cascode  = {max(1, floor(4*size + 0.5))}

* ----------------------------------------------------------------------------
* Bias mirror and tails
* ----------------------------------------------------------------------------
xbias     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     m=2   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2 units, 49 uA from the gm pin
xtailp    sp     ibias  vss    vss    sky130_fd_pr__nfet_01v8      w={4*size}   l=1     m=30  ad={1.16*size}  as={1.16*size}  pd={2*(4*size+0.29)}  ps={2*(4*size+0.29)}  $ 15 size, 0.70 mA a side at size 1
xtailn    sn     ibias  vss    vss    sky130_fd_pr__nfet_01v8      w={4*size}   l=1     m=30  ad={1.16*size}  as={1.16*size}  pd={2*(4*size+0.29)}  ps={2*(4*size+0.29)}  $ 15 size, 0.70 mA a side at size 1

* ----------------------------------------------------------------------------
* Feeds from vdd
* ----------------------------------------------------------------------------
* The summing load cannot carry five taps' direct current at the resistance
* its pole allows, so pfet sources carry most of it. The larger part enters
* at the cascode sources, where its capacitance is off the summing node. It
* must stay below the tail current less the largest signal current, or the
* cascode starves on the outer levels.
xfeedref  pbias  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     m=1   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 25 uA, half the bias leg
xfeeddio  pbias  pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.5         ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt for headroom at 1.71 V
xfeedp    da     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w={16*size}  l=0.5   nf=2  ad={2.32*size}  as={4.64*size}  pd={2*(8*size+0.29)}  ps={4*(8*size+0.29)}  $ 16 size, 0.39 mA at size 1
xfeedn    db     pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w={16*size}  l=0.5   nf=2  ad={2.32*size}  as={4.64*size}  pd={2*(8*size+0.29)}  ps={4*(8*size+0.29)}  $ 16 size, 0.39 mA at size 1
xbleedp   outp   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w={8*size}   l=0.5   nf=2  ad={1.16*size}  as={2.32*size}  pd={2*(4*size+0.29)}  ps={4*(4*size+0.29)}  $ 0.17 mA at size 1, low Vsd, sets the level
xbleedn   outn   pbias  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w={8*size}   l=0.5   nf=2  ad={1.16*size}  as={2.32*size}  pd={2*(4*size+0.29)}  ps={4*(4*size+0.29)}  $ 0.17 mA at size 1, low Vsd, sets the level

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
* Below size 1 the input units' own 1/gm, 0.37 k a side at tt, falls only
* with the square root of the current, so the resistor takes the difference
* and the full scale stays in proportion to the size.
xdegen    sp     sn     vss           sky130_fd_pr__res_high_po    w=4     l={5.6/size + 7.3*max(1/size - 1/sqrt(size), 0)}            $ 0.56 k at size 1, I*R held

* ----------------------------------------------------------------------------
* Sign select
* ----------------------------------------------------------------------------
* The sign swaps the inputs at the gates, so the output needs one cascode
* a side instead of a four-device commutator. A pfet with its gate at vss
* passes the 0.694*vdd input level, which an nfet gated from vdd passes
* only weakly.
xselpp    inp    w5     gatep  vdd    sky130_fd_pr__pfet_01v8      w={gate}     l=0.15        ad={0.29*gate}  as={0.29*gate}  pd={2*gate+0.58}  ps={2*gate+0.58}  $ Vsg near 1.25 V when on
xselnn    inn    w5     gaten  vdd    sky130_fd_pr__pfet_01v8      w={gate}     l=0.15        ad={0.29*gate}  as={0.29*gate}  pd={2*gate+0.58}  ps={2*gate+0.58}  $ Vsg near 1.25 V when on
xselpn    inp    w5b    gaten  vdd    sky130_fd_pr__pfet_01v8      w={gate}     l=0.15        ad={0.29*gate}  as={0.29*gate}  pd={2*gate+0.58}  ps={2*gate+0.58}  $ Vsg near 1.25 V when on
xselnp    inn    w5b    gatep  vdd    sky130_fd_pr__pfet_01v8      w={gate}     l=0.15        ad={0.29*gate}  as={0.29*gate}  pd={2*gate+0.58}  ps={2*gate+0.58}  $ Vsg near 1.25 V when on

* ----------------------------------------------------------------------------
* Input pair, half-unit 0.42 um wide up to size 1
* ----------------------------------------------------------------------------
* Every bit is split into a straight half A and a switched half B. Half A of
* all bits shares its nodes and is one device. A bit that is off crosses its
* half B, so the bit's signal cancels while its current stays in both outputs.
* The lvt devices leave the tails 0.3 V at ss.
xinap     ap     gatep  sp     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=31  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ half A, 31 units
xinan     an     gaten  sn     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=31  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ half A, 31 units
xinbp4    bp4    gatep  sp     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=16  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 4 half B
xinbn4    bn4    gaten  sn     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=16  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 4 half B
xinbp3    bp3    gatep  sp     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=8   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 3 half B
xinbn3    bn3    gaten  sn     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=8   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 3 half B
xinbp2    bp2    gatep  sp     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=4   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 2 half B
xinbn2    bn2    gaten  sn     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=4   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 2 half B
xinbp1    bp1    gatep  sp     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=2   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 1 half B
xinbn1    bn1    gaten  sn     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=2   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 1 half B
xinbp0    bp0    gatep  sp     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15        ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 0 half B
xinbn0    bn0    gaten  sn     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15        ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 0 half B

* ----------------------------------------------------------------------------
* Bit switches
* ----------------------------------------------------------------------------
* Every half-unit drains through its own switch, half A's always on, so that
* all halves see the same drain drop. Unequal drops move the currents through
* the output conductance of the short devices and spoil code 0.
* Keep the switches at the input width. Their capacitance at the cascode
* source reaches the summing node through the cascode's drain conductance,
* and at twice the width it cost about 10 % of the summing pole.
xonp      ap     vdd    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=31  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ half A, the input width
xonn      an     vdd    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=31  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ half A, the input width
xsp4      bp4    w4     da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=16  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 4, 16 units
xxp4      bp4    w4b    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=16  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 4, 16 units
xsn4      bn4    w4     db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=16  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 4, 16 units
xxn4      bn4    w4b    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=16  ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 4, 16 units
xsp3      bp3    w3     da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=8   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 3, 8 units
xxp3      bp3    w3b    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=8   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 3, 8 units
xsn3      bn3    w3     db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=8   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 3, 8 units
xxn3      bn3    w3b    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=8   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 3, 8 units
xsp2      bp2    w2     da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=4   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 2, 4 units
xxp2      bp2    w2b    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=4   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 2, 4 units
xsn2      bn2    w2     db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=4   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 2, 4 units
xxn2      bn2    w2b    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=4   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 2, 4 units
xsp1      bp1    w1     da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=2   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 1, 2 units
xxp1      bp1    w1b    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=2   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 1, 2 units
xsn1      bn1    w1     db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=2   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 1, 2 units
xxn1      bn1    w1b    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15  m=2   ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 1, 2 units
xsp0      bp0    w0     da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15        ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 0, 1 unit
xxp0      bp0    w0b    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15        ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 0, 1 unit
xsn0      bn0    w0     db     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15        ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 0, 1 unit
xxn0      bn0    w0b    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={unit}  l=0.15        ad={0.29*unit}  as={0.29*unit}  pd={2*unit+0.58}  ps={2*unit+0.58}  $ bit 0, 1 unit

* ----------------------------------------------------------------------------
* Output cascodes
* ----------------------------------------------------------------------------
* The input pair inverts, so da drives outn.
xcasp     outn   vdd    da     vss    sky130_fd_pr__nfet_01v8_lvt  w={16*size}  l=0.15  nf={cascode}  ad={0.29*16*size/cascode*ceil(cascode/2)}  as={0.29*16*size/cascode*(floor(cascode/2)+1)}  pd={2*(16*size/cascode+0.29)*ceil(cascode/2)}  ps={2*(16*size/cascode+0.29)*(floor(cascode/2)+1)}  $ holds da near 0.86 V at ss
xcasn     outp   vdd    db     vss    sky130_fd_pr__nfet_01v8_lvt  w={16*size}  l=0.15  nf={cascode}  ad={0.29*16*size/cascode*ceil(cascode/2)}  as={0.29*16*size/cascode*(floor(cascode/2)+1)}  pd={2*(16*size/cascode+0.29)*ceil(cascode/2)}  ps={2*(16*size/cascode+0.29)*(floor(cascode/2)+1)}  $ holds db near 0.86 V at ss

* ----------------------------------------------------------------------------
* Weight inverters
* ----------------------------------------------------------------------------
xi5n      w5b    w5     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static, minimum
xi5p      w5b    w5     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26   $ static, twice the nfet
xi4n      w4b    w4     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static, minimum
xi4p      w4b    w4     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26   $ static, twice the nfet
xi3n      w3b    w3     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static, minimum
xi3p      w3b    w3     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26   $ static, twice the nfet
xi2n      w2b    w2     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static, minimum
xi2p      w2b    w2     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26   $ static, twice the nfet
xi1n      w1b    w1     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static, minimum
xi1p      w1b    w1     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26   $ static, twice the nfet
xi0n      w0b    w0     vss    vss    sky130_fd_pr__nfet_01v8      w=0.42  l=0.15        ad=0.122  as=0.122  pd=1.42   ps=1.42   $ static, minimum
xi0p      w0b    w0     vdd    vdd    sky130_fd_pr__pfet_01v8      w=0.84  l=0.15        ad=0.244  as=0.244  pd=2.26   ps=2.26   $ static, twice the nfet
.ends tap_gm
