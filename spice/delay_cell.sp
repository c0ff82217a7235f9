* ============================================================================
* delay_cell.sp    Second-order all-pass section with gyrator inductor
* ============================================================================

.subckt delay_cell inp inn outp outn filterp filtern dly4 dly3 dly2 dly1 dly0
+ gmbias irbias bleed vdd vss

* ----------------------------------------------------------------------------
* Filter input, gm1
* ----------------------------------------------------------------------------
* gm1 is a pair on split tails with a poly resistor between the sources, so
* that the full PAM4 swing stays in its linear range; 2/gm is about a third
* of the source-to-source resistance.
xm1p    filtern   inp       s1p       vss       sky130_fd_pr__nfet_01v8      w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 150 uA, a third of the degeneration
xm1n    filterp   inn       s1n       vss       sky130_fd_pr__nfet_01v8      w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 150 uA, a third of the degeneration
xt1p    s1p       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=12    l=0.5
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 3x bias, 150 uA
xt1n    s1n       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=12    l=0.5
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 3x bias, 150 uA
xrs1    s1p       s1n       vss                 sky130_fd_pr__res_high_po    w=1     l=5.0      $ 1.7 k, gm1*R near 1 with xrfp
xrfp    vdd       filterp   vss                 sky130_fd_pr__res_high_po    w=1     l=4.5      $ gm1*R near 1
xrfn    vdd       filtern   vss                 sky130_fd_pr__res_high_po    w=1     l=4.5      $ gm1*R near 1

* ----------------------------------------------------------------------------
* Filtered-level bleed
* ----------------------------------------------------------------------------
* gm1 and the gyrator run on constant-gm current, so the line's loop sets
* bleed to bring the filtered level onto the input common mode.
xblp    filterp   bleed     vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.5
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ about 130 uA at tt
xbln    filtern   bleed     vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.5
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ about 130 uA at tt

* ----------------------------------------------------------------------------
* Gyrator, filtered node to integrator
* ----------------------------------------------------------------------------
xg1p    xp        filterp   sg1       vss       sky130_fd_pr__nfet_01v8      w=7     l=0.3
+ ad=2.03   as=2.03   pd=14.58  ps=14.58     $ high overdrive, no slewing on edges
xg1n    xn        filtern   sg1       vss       sky130_fd_pr__nfet_01v8      w=7     l=0.3
+ ad=2.03   as=2.03   pd=14.58  ps=14.58     $ high overdrive, no slewing on edges
xtg1    sg1       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=18    l=0.5
+ ad=5.22   as=5.22   pd=36.58  ps=36.58     $ 4.5x bias, 225 uA
xlp     xp        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.5
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ integrator near 1.05 V
xln     xn        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.5
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ integrator near 1.05 V
* Keep the level sense in res_high_po: the voltage term of res_xhigh_po
* overflows in ngspice's gmin stepping and voids the run.
xrcp    xp        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense
xrcn    xn        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense

* ----------------------------------------------------------------------------
* Gyrator, integrator to filtered node
* ----------------------------------------------------------------------------
xg2p    filtern   xp        sg2       vss       sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.3
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ low threshold keeps the tail in saturation
xg2n    filterp   xn        sg2       vss       sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.3
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ low threshold keeps the tail in saturation
xtg2    sg2       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=18    l=0.5
+ ad=5.22   as=5.22   pd=36.58  ps=36.58     $ 4.5x bias, 225 uA

* ----------------------------------------------------------------------------
* Integrator capacitor bank
* ----------------------------------------------------------------------------
* Bits 4 and 3 are a floating capacitor and one switch to the far side. Bits
* 2 to 0 are pfet varactors, inverted when their bit is high, which saves
* two devices a cell against a capacitor and switch.
xcx     xp        xn                            sky130_fd_pr__cap_mim_m3_1   w=6.8   l=6.8      $ shortest delay
xcb4    xp        b4                            sky130_fd_pr__cap_mim_m3_1   w=7.1   l=7.1      $ 16 units
xsb4    b4        dly4      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=16    l=0.15
+ ad=4.64   as=4.64   pd=32.58  ps=32.58
xcb3    xp        b3                            sky130_fd_pr__cap_mim_m3_1   w=5.02  l=5.02     $ 8 units
xsb3    b3        dly3      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58
xvb2    dly2      xp        dly2      vdd       sky130_fd_pr__pfet_01v8_lvt  w=6     l=1
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ 4 units
xvb1    dly1      xn        dly1      vdd       sky130_fd_pr__pfet_01v8_lvt  w=3     l=1
+ ad=0.87   as=0.87   pd=6.58   ps=6.58      $ 2 units
xvb0    dly0      xp        dly0      vdd       sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=1
+ ad=0.44   as=0.44   pd=3.58   ps=3.58      $ 1 unit

* ----------------------------------------------------------------------------
* Output subtraction
* ----------------------------------------------------------------------------
* Each output takes an input device and a filtered device twice its width on
* one tail, so the filtered path weighs 2 and gm1*R is 1.
xoa     outn      inp       so        vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ 300 uA, gm/ID near 5.5
xob     outn      filtern   so        vss       sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 600 uA
xoc     outp      filterp   so        vss       sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 600 uA
xod     outp      inn       so        vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ 300 uA, gm/ID near 5.5
xto     so        irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=144   l=1
+ ad=41.76  as=41.76  pd=288.58 ps=288.58    $ 36x constant-I*R, 1.8 mA
xrlp    vdd       outp      vss                 sky130_fd_pr__res_high_po    w=2.85  l=4.15     $ 0.306*vdd at 0.9 mA
xrln    vdd       outn      vss                 sky130_fd_pr__res_high_po    w=2.85  l=4.15     $ 0.306*vdd at 0.9 mA

.ends delay_cell

