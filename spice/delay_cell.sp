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
* of the source-to-source resistance. The line feeds gmbias from its I*R
* input, and every tail mirrors a diode at 6.25 uA a square.
xm1p    filtern   inp       s1p       vss       sky130_fd_pr__nfet_01v8      w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 150 uA, a third of the degeneration
xm1n    filterp   inn       s1n       vss       sky130_fd_pr__nfet_01v8      w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 150 uA, a third of the degeneration
xt1p    s1p       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=24    l=1
+ ad=6.96   as=6.96   pd=48.58  ps=48.58     $ 3x bias, 150 uA
xt1n    s1n       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=24    l=1
+ ad=6.96   as=6.96   pd=48.58  ps=48.58     $ 3x bias, 150 uA
xrs1    s1p       s1n       vss                 sky130_fd_pr__res_high_po    w=2     l=10       $ 1.7 k, wide for matching
xrfp    vdd       filterp   vss                 sky130_fd_pr__res_high_po    w=2     l=9        $ gm1*R near 1, wide for matching
xrfn    vdd       filtern   vss                 sky130_fd_pr__res_high_po    w=2     l=9        $ gm1*R near 1, wide for matching

* ----------------------------------------------------------------------------
* Filtered-level bleed
* ----------------------------------------------------------------------------
* The line's loop sets bleed to bring the filtered level onto the output
* common mode.
xblp    filterp   bleed     vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.5
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ about 80 uA at tt
xbln    filtern   bleed     vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.5
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ about 80 uA at tt

* ----------------------------------------------------------------------------
* Gyrator, filtered node to integrator
* ----------------------------------------------------------------------------
xg1p    xp        filterp   sg1       vss       sky130_fd_pr__nfet_01v8      w=7     l=0.3
+ ad=2.03   as=2.03   pd=14.58  ps=14.58     $ high overdrive, no slewing on edges
xg1n    xn        filtern   sg1       vss       sky130_fd_pr__nfet_01v8      w=7     l=0.3
+ ad=2.03   as=2.03   pd=14.58  ps=14.58     $ high overdrive, no slewing on edges
xtg1    sg1       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=36    l=1
+ ad=10.44  as=10.44  pd=72.58  ps=72.58     $ 4.5x bias, 225 uA
* Keep the integrator near 1.0 V: above it the bank's nfet switches and the
* varactors turn on too weakly, and the bit steps collapse at ss and 105 C.
xlp     xp        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.5
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ integrator near 1.0 V
xln     xn        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.5
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ integrator near 1.0 V
* Keep the level sense in res_high_po: the voltage term of res_xhigh_po
* overflows in ngspice's gmin stepping and voids the run.
xrcp    xp        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense
xrcn    xn        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense

* ----------------------------------------------------------------------------
* Gyrator, integrator to filtered node
* ----------------------------------------------------------------------------
xg2p    filtern   xp        sg2       vss       sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.3
+ ad=6.96   as=6.96   pd=48.58  ps=48.58     $ wide and low threshold, for the tail's headroom
xg2n    filterp   xn        sg2       vss       sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.3
+ ad=6.96   as=6.96   pd=48.58  ps=48.58     $ wide and low threshold, for the tail's headroom
xtg2    sg2       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=36    l=1
+ ad=10.44  as=10.44  pd=72.58  ps=72.58     $ 4.5x bias, 225 uA

* ----------------------------------------------------------------------------
* Integrator capacitor bank
* ----------------------------------------------------------------------------
* Bits 4 and 3 are a floating capacitor and one switch to the far side. Bits
* 2 to 0 are pfet varactors, inverted when their bit is high, which saves
* two devices a cell against a capacitor and switch. A varactor on one side
* counts a quarter of its capacitance across the integrator, and it inverts
* less at ss and 105 C, so the varactors are sized from simulated steps.
xcx     xp        xn                            sky130_fd_pr__cap_mim_m3_1   w=5.2   l=5.2      $ shortest delay
xcb4    xp        b4                            sky130_fd_pr__cap_mim_m3_1   w=7.6   l=7.6      $ 16 units
xsb4    b4        dly4      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=48    l=0.15
+ ad=13.92  as=13.92  pd=96.58  ps=96.58     $ wide, little resistance in series
xcb3    xp        b3                            sky130_fd_pr__cap_mim_m3_1   w=5.35  l=5.35     $ 8 units
xsb3    b3        dly3      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.15
+ ad=6.96   as=6.96   pd=48.58  ps=48.58     $ wide, little resistance in series
xvb2    dly2      xp        dly2      vdd       sky130_fd_pr__pfet_01v8_lvt  w=17    l=1
+ ad=4.93   as=4.93   pd=34.58  ps=34.58     $ 4 units
xvb1    dly1      xn        dly1      vdd       sky130_fd_pr__pfet_01v8_lvt  w=12.5  l=1
+ ad=3.63   as=3.63   pd=25.58  ps=25.58     $ 2 units, larger than half of bit 2 on this side
xvb0    dly0      xp        dly0      vdd       sky130_fd_pr__pfet_01v8_lvt  w=4.3   l=1
+ ad=1.25   as=1.25   pd=9.18   ps=9.18      $ 1 unit

* ----------------------------------------------------------------------------
* Output subtraction
* ----------------------------------------------------------------------------
* The input pair and the filtered pair each have a tail of their own, so a
* difference between the input and filtered common modes cannot shift the
* weights. On one tail, 25 mV of difference moved a section's delay by 23 ps.
* The filtered pair runs at twice the input pair's width and current, so the
* filtered path weighs 2 and gm1*R is 1. Keep the filtered pair short: its
* gates load the filtered nodes, and the section's Q grows with the square
* root of that capacitance, which makes the group delay peak near 900 MHz.
xoa     outn      inp       sa        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.5   l=0.2
+ ad=1.6    as=1.6    pd=11.58  ps=11.58     $ 300 uA, near 0 dB at tt, L=0.2 for matching
xob     outn      filtern   sf        vss       sky130_fd_pr__nfet_01v8_lvt  w=11    l=0.2
+ ad=3.19   as=3.19   pd=22.58  ps=22.58     $ 600 uA
xoc     outp      filterp   sf        vss       sky130_fd_pr__nfet_01v8_lvt  w=11    l=0.2
+ ad=3.19   as=3.19   pd=22.58  ps=22.58     $ 600 uA
xod     outp      inn       sa        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.5   l=0.2
+ ad=1.6    as=1.6    pd=11.58  ps=11.58     $ 300 uA, near 0 dB at tt, L=0.2 for matching
xtoa    sa        irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=96    l=1
+ ad=27.84  as=27.84  pd=192.58 ps=192.58    $ 12x constant-I*R, 600 uA
xtof    sf        irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=192   l=1
+ ad=55.68  as=55.68  pd=384.58 ps=384.58    $ 24x constant-I*R, 1.2 mA
xrlp    vdd       outp      vss                 sky130_fd_pr__res_high_po    w=2.85  l=4.34     $ output level on the CTLE's
xrln    vdd       outn      vss                 sky130_fd_pr__res_high_po    w=2.85  l=4.34     $ output level on the CTLE's

.ends delay_cell
