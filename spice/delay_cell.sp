* ============================================================================
* delay_cell.sp    Second-order all-pass section with gyrator inductor
* ============================================================================

.subckt delay_cell inp inn outp outn filterp filtern dly4 dly3 dly2 dly1 dly0
+ gmbias irbias ftop vdd vss

* Every width, current and capacitor of the cell is 1.85 times that of the
* first line, which lowers the cell's noise by the square root of 1.85 at the
* same delay and levels.

* ----------------------------------------------------------------------------
* Filter input, gm1
* ----------------------------------------------------------------------------
* gm1 is a pair on split tails with a poly resistor between the sources, so
* that the full PAM4 swing stays in its linear range. The line feeds gmbias
* from its I*R input, and every tail mirrors a diode at 6.25 uA a square.
* Keep R*C of the filtered node low: the section's Q is about
* sqrt(2*R*C/delay), and a higher Q peaks the group delay near 1 GHz, which
* makes the first section, driven by the CTLE's edge, slower than the rest.
* R is therefore short and gm1 strong, and the filtered drains are narrow.
* The load resistors hang from ftop, which the line's level loop lowers
* through one header for all cells: it carries common-mode current only, so
* the header and the loop add no differential noise, as bleeders did.
xm1p    filtern   inp       s1p       vss       sky130_fd_pr__nfet_01v8      w=15    l=0.15
+ ad=4.35   as=4.35   pd=30.58  ps=30.58     $ 350 uA, narrow drain on the filtered node
xm1n    filterp   inn       s1n       vss       sky130_fd_pr__nfet_01v8      w=15    l=0.15
+ ad=4.35   as=4.35   pd=30.58  ps=30.58     $ 350 uA, narrow drain on the filtered node
xt1p    s1p       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=55.5  l=1
+ ad=16.09  as=16.09  pd=111.58 ps=111.58    $ 6.9x bias, 350 uA
xt1n    s1n       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=55.5  l=1
+ ad=16.09  as=16.09  pd=111.58 ps=111.58    $ 6.9x bias, 350 uA
xrs1    s1p       s1n       vss                 sky130_fd_pr__res_high_po    w=3.7   l=7.5      $ 0.7 k, gm1*R near 1 with the narrow pair
xrfp    ftop      filterp   vss                 sky130_fd_pr__res_high_po    w=3.7   l=7.5      $ low R*C on the filtered node, wide for matching
xrfn    ftop      filtern   vss                 sky130_fd_pr__res_high_po    w=3.7   l=7.5      $ low R*C on the filtered node, wide for matching

* ----------------------------------------------------------------------------
* Gyrator, filtered node to integrator
* ----------------------------------------------------------------------------
xg1p    xp        filterp   sg1       vss       sky130_fd_pr__nfet_01v8      w=13    l=0.3
+ ad=3.77   as=3.77   pd=26.58  ps=26.58     $ high overdrive, no slewing on edges
xg1n    xn        filtern   sg1       vss       sky130_fd_pr__nfet_01v8      w=13    l=0.3
+ ad=3.77   as=3.77   pd=26.58  ps=26.58     $ high overdrive, no slewing on edges
xtg1    sg1       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=66.5  l=1
+ ad=19.29  as=19.29  pd=133.58 ps=133.58    $ 8.3x bias, 415 uA
* Keep the integrator near 1.0 V: above it the bank's nfet switches turn on
* too weakly, and the bit steps collapse at ss and 105 C.
xlp     xp        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=22    l=0.5
+ ad=6.38   as=6.38   pd=44.58  ps=44.58     $ integrator near 1.0 V
xln     xn        xcm       vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=22    l=0.5
+ ad=6.38   as=6.38   pd=44.58  ps=44.58     $ integrator near 1.0 V
* Keep the level sense in res_high_po: the voltage term of res_xhigh_po
* overflows in ngspice's gmin stepping and voids the run.
xrcp    xp        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense
xrcn    xn        xcm       vss                 sky130_fd_pr__res_high_po    w=0.35  l=120      $ 120 k level sense

* ----------------------------------------------------------------------------
* Gyrator, integrator to filtered node
* ----------------------------------------------------------------------------
xg2p    filtern   xp        sg2       vss       sky130_fd_pr__nfet_01v8_lvt  w=44.5  l=0.3
+ ad=12.9   as=12.9   pd=89.58  ps=89.58     $ wide and low threshold, for the tail's headroom
xg2n    filterp   xn        sg2       vss       sky130_fd_pr__nfet_01v8_lvt  w=44.5  l=0.3
+ ad=12.9   as=12.9   pd=89.58  ps=89.58     $ wide and low threshold, for the tail's headroom
xtg2    sg2       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=66.5  l=1
+ ad=19.29  as=19.29  pd=133.58 ps=133.58    $ 8.3x bias, 415 uA

* ----------------------------------------------------------------------------
* Integrator capacitor bank
* ----------------------------------------------------------------------------
* Every bit is a floating capacitor and one switch to the far side, so each
* step is linear and keeps its weight at every corner. Varactors on one side
* counted less than a quarter and depended on what the other side held, which
* made the codes non-monotonic. The switches are 5.55 um a unit: wider ones add
* junction capacitance that stays on the integrator with the bit off. There
* is no fixed capacitor: the gyrator and switch parasitics alone set code 0.
xcb4    xp        b4                            sky130_fd_pr__cap_mim_m3_1   w=11.7  l=11.7     $ 16 units
xsb4    b4        dly4      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=89    l=0.15
+ ad=25.81  as=25.81  pd=178.58 ps=178.58    $ 16 units of switch
xcb3    xp        b3                            sky130_fd_pr__cap_mim_m3_1   w=8.3   l=8.3      $ 8 units
xsb3    b3        dly3      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=44.5  l=0.15
+ ad=12.9   as=12.9   pd=89.58  ps=89.58     $ 8 units of switch
xcb2    xp        b2                            sky130_fd_pr__cap_mim_m3_1   w=5.85  l=5.85     $ 4 units
xsb2    b2        dly2      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=22    l=0.15
+ ad=6.38   as=6.38   pd=44.58  ps=44.58     $ 4 units of switch
xcb1    xp        b1                            sky130_fd_pr__cap_mim_m3_1   w=4.15  l=4.15     $ 2 units
xsb1    b1        dly1      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=11    l=0.15
+ ad=3.19   as=3.19   pd=22.58  ps=22.58     $ 2 units of switch
xcb0    xp        b0                            sky130_fd_pr__cap_mim_m3_1   w=2.92  l=2.92     $ 1 unit, perimeter included
xsb0    b0        dly0      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.55  l=0.15
+ ad=1.61   as=1.61   pd=11.68  ps=11.68     $ 1 unit of switch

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
xoa     outn      inp       sa        vss       sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.2
+ ad=2.9    as=2.9    pd=20.58  ps=20.58     $ 555 uA, near 0 dB at tt, L=0.2 for matching
xob     outn      filtern   sf        vss       sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.2
+ ad=5.8    as=5.8    pd=40.58  ps=40.58     $ 1.1 mA
xoc     outp      filterp   sf        vss       sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.2
+ ad=5.8    as=5.8    pd=40.58  ps=40.58     $ 1.1 mA
xod     outp      inn       sa        vss       sky130_fd_pr__nfet_01v8_lvt  w=10    l=0.2
+ ad=2.9    as=2.9    pd=20.58  ps=20.58     $ 555 uA, near 0 dB at tt, L=0.2 for matching
xtoa    sa        irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=177.5 l=1
+ ad=51.47  as=51.47  pd=355.58 ps=355.58    $ 22x constant-I*R, 1.1 mA
xtof    sf        irbias    vss       vss       sky130_fd_pr__nfet_01v8      w=355   l=1
+ ad=102.95 as=102.95 pd=710.58 ps=710.58    $ 44x constant-I*R, 2.2 mA
xrlp    vdd       outp      vss                 sky130_fd_pr__res_high_po    w=5.25  l=4.34     $ output level on the CTLE's
xrln    vdd       outn      vss                 sky130_fd_pr__res_high_po    w=5.25  l=4.34     $ output level on the CTLE's

.ends delay_cell
