* ============================================================================
* delay_cell.sp    Second-order all-pass section with gyrator inductor
* ============================================================================

.subckt delay_cell inp inn outp outn filterp filtern dly4 dly3 dly2 dly1 dly0
+ gmbias irbias supply vdd vss

* ----------------------------------------------------------------------------
* Filter input, gm1
* ----------------------------------------------------------------------------
* The 1/gm share of the degeneration is 12 percent, so gm1*R is a resistor
* ratio within a few percent over the corners, and the pair stays linear.
xm1p    filtern   inp       s1p       vss       sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 350 uA, gm/ID 8
xm1n    filterp   inn       s1n       vss       sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 350 uA, gm/ID 8
xt1p    s1p       irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=28    l=1
+ ad=8.12   as=8.12   pd=56.58  ps=56.58     $ 7x constant-I*R
xt1n    s1n       irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=28    l=1
+ ad=8.12   as=8.12   pd=56.58  ps=56.58     $ 7x constant-I*R
xrs1    s1p       s1n       vss                 sky130_fd_pr__res_high_po    w=1     l=11       $ 4.0 k, filtered weight 2 with the pfet output conductance
xrfp    vdd       filterp   vss                 sky130_fd_pr__res_high_po    w=1     l=8        $ 3.0 k, 0.306*vdd at 183 uA
xrfn    vdd       filtern   vss                 sky130_fd_pr__res_high_po    w=1     l=8        $ 3.0 k, 0.306*vdd at 183 uA

* ----------------------------------------------------------------------------
* Gyrator, filtered node to integrator
* ----------------------------------------------------------------------------
xg1p    xp        filterp   sg1p      vss       sky130_fd_pr__nfet_01v8      w=8     l=0.3
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 98 uA, small gate on the filtered node
xg1n    xn        filtern   sg1n      vss       sky130_fd_pr__nfet_01v8      w=8     l=0.3
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 98 uA, small gate on the filtered node
xtg1p   sg1p      gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.5
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 2x constant-gm*R
xtg1n   sg1n      gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.5
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 2x constant-gm*R
xrg1    sg1p      sg1n      vss                 sky130_fd_pr__res_high_po    w=1     l=6.3      $ 2.4 k, sets the shortest delay
xlp     xp        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=1
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ integrator near 0.95 V
xln     xn        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=40    l=1
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ integrator near 0.95 V
xrcp    xp        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense
xrcn    xn        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense

* ----------------------------------------------------------------------------
* Gyrator, integrator to filtered node
* ----------------------------------------------------------------------------
* A pseudo-differential pfet pair from the line's regulated supply feeds the
* filtered nodes. It has no tail to steal the 0.55 V above them, and the
* line's level loop sets that supply, so the filtered level needs no bleed.
xg2p    filtern   xp        supply    vdd       sky130_fd_pr__pfet_01v8_lvt  w=28    l=0.35
+ ad=8.12   as=8.12   pd=56.58  ps=56.58     $ 167 uA, small drain on the filtered node
xg2n    filterp   xn        supply    vdd       sky130_fd_pr__pfet_01v8_lvt  w=28    l=0.35
+ ad=8.12   as=8.12   pd=56.58  ps=56.58     $ 167 uA, small drain on the filtered node

* ----------------------------------------------------------------------------
* Integrator capacitor bank
* ----------------------------------------------------------------------------
* The bank has no fixed capacitor: the devices on the integrator nodes set
* the shortest delay. Bits 4 and 3 are a floating capacitor and one switch
* to the far side. Bits 2 to 0 are pfet varactors, inverted when the bit is
* high, on alternate sides; each counts half on one side. A varactor swings
* about 0.4 of a MIM capacitor of the same area, so the bank is sized from
* the measured steps, not from the areas.
xcb4    xp        b4                            sky130_fd_pr__cap_mim_m3_1   w=4.33  l=4.33     $ 16 units
xsb4    b4        dly4      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15
+ ad=4.64   as=4.64   pd=32.58  ps=32.58
xcb3    xn        b3                            sky130_fd_pr__cap_mim_m3_1   w=3.09  l=3.09     $ 8 units
xsb3    b3        dly3      xp        vss       sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58
xvb2    dly2      xp        dly2      vdd       sky130_fd_pr__pfet_01v8_lvt  w=5     l=2
+ ad=1.45   as=1.45   pd=10.58  ps=10.58     $ 4 units
xvb1    dly1      xn        dly1      vdd       sky130_fd_pr__pfet_01v8_lvt  w=2.1   l=2
+ ad=0.61   as=0.61   pd=4.78   ps=4.78      $ 2 units
xvb0    dly0      xp        dly0      vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.05  l=2
+ ad=0.30   as=0.30   pd=2.68   ps=2.68      $ 1 unit

* ----------------------------------------------------------------------------
* Output subtraction
* ----------------------------------------------------------------------------
* Each output takes an input device and a filtered device twice its width on
* one tail, so the filtered path weighs 2 with gm1*R = 1. The two gates on
* one output differ by half the input at DC, and that difference, not the
* mean, sets the quad's compression, so a wider quad buys gain only with
* more compression. Splitting the tail across a resistor does not remove it.
xoa     outn      inp       so        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.4   l=0.15
+ ad=1.57   as=1.57   pd=11.38  ps=11.38     $ 250 uA, DC gain 0 dB at tt
xob     outn      filtern   so        vss       sky130_fd_pr__nfet_01v8_lvt  w=10.8  l=0.15
+ ad=3.13   as=3.13   pd=22.18  ps=22.18     $ 500 uA
xoc     outp      filterp   so        vss       sky130_fd_pr__nfet_01v8_lvt  w=10.8  l=0.15
+ ad=3.13   as=3.13   pd=22.18  ps=22.18     $ 500 uA
xod     outp      inn       so        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.4   l=0.15
+ ad=1.57   as=1.57   pd=11.38  ps=11.38     $ 250 uA, DC gain 0 dB at tt
xto     so        irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=120   l=1
+ ad=34.8   as=34.8   pd=240.58 ps=240.58    $ 30x constant-I*R, 1.5 mA
xrlp    vdd       outp      vss                 sky130_fd_pr__res_high_po    w=4     l=7.7      $ 0.306*vdd at 0.75 mA
xrln    vdd       outn      vss                 sky130_fd_pr__res_high_po    w=4     l=7.7      $ 0.306*vdd at 0.75 mA

.ends delay_cell
