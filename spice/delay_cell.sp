* ============================================================================
* delay_cell.sp    Second-order all-pass section with gyrator inductor
* ============================================================================

.subckt delay_cell inp inn outp outn filterp filtern dly4 dly3 dly2 dly1 dly0
+ gmbias irbias ftop vdd vss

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
xm1p    filtern   inp       s1p       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 190 uA, narrow drain on the filtered node
xm1n    filterp   inn       s1n       vss       sky130_fd_pr__nfet_01v8      w=8     l=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ 190 uA, narrow drain on the filtered node
xt1p    s1p       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=30    l=1
+ ad=8.7    as=8.7    pd=60.58  ps=60.58     $ 3.75x bias, 190 uA
xt1n    s1n       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=30    l=1
+ ad=8.7    as=8.7    pd=60.58  ps=60.58     $ 3.75x bias, 190 uA
xrs1    s1p       s1n       vss                 sky130_fd_pr__res_high_po    w=2     l=7.5      $ 1.3 k, gm1*R near 1 with the narrow pair
xrfp    ftop      filterp   vss                 sky130_fd_pr__res_high_po    w=2     l=7.5      $ low R*C on the filtered node, wide for matching
xrfn    ftop      filtern   vss                 sky130_fd_pr__res_high_po    w=2     l=7.5      $ low R*C on the filtered node, wide for matching

* ----------------------------------------------------------------------------
* Gyrator, filtered node to integrator
* ----------------------------------------------------------------------------
xg1p    xp        filterp   sg1       vss       sky130_fd_pr__nfet_01v8      w=7     l=0.3
+ ad=2.03   as=2.03   pd=14.58  ps=14.58     $ high overdrive, no slewing on edges
xg1n    xn        filtern   sg1       vss       sky130_fd_pr__nfet_01v8      w=7     l=0.3
+ ad=2.03   as=2.03   pd=14.58  ps=14.58     $ high overdrive, no slewing on edges
xtg1    sg1       gmbias    vss       vss       sky130_fd_pr__nfet_01v8      w=36    l=1
+ ad=10.44  as=10.44  pd=72.58  ps=72.58     $ 4.5x bias, 225 uA
* Keep the integrator near 1.0 V: above it the bank's nfet switches turn on
* too weakly, and the bit steps collapse at ss and 105 C.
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
* Every bit is a floating capacitor and one switch to the far side, so each
* step is linear and keeps its weight at every corner. Varactors on one side
* counted less than a quarter and depended on what the other side held, which
* made the codes non-monotonic. The switches are 3 um a unit: wider ones add
* junction capacitance that stays on the integrator with the bit off. There
* is no fixed capacitor: the gyrator and switch parasitics alone set code 0.
xcb4    xp        b4                            sky130_fd_pr__cap_mim_m3_1   w=8.6   l=8.6      $ 16 units
xsb4    b4        dly4      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=48    l=0.15
+ ad=13.92  as=13.92  pd=96.58  ps=96.58     $ 16 units of switch
xcb3    xp        b3                            sky130_fd_pr__cap_mim_m3_1   w=6.1   l=6.1      $ 8 units
xsb3    b3        dly3      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=24    l=0.15
+ ad=6.96   as=6.96   pd=48.58  ps=48.58     $ 8 units of switch
xcb2    xp        b2                            sky130_fd_pr__cap_mim_m3_1   w=4.3   l=4.3      $ 4 units
xsb2    b2        dly2      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=12    l=0.15
+ ad=3.48   as=3.48   pd=24.58  ps=24.58     $ 4 units of switch
xcb1    xp        b1                            sky130_fd_pr__cap_mim_m3_1   w=3.05  l=3.05     $ 2 units
xsb1    b1        dly1      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ 2 units of switch
xcb0    xp        b0                            sky130_fd_pr__cap_mim_m3_1   w=2.15  l=2.15     $ 1 unit, perimeter included
xsb0    b0        dly0      xn        vss       sky130_fd_pr__nfet_01v8_lvt  w=3     l=0.15
+ ad=0.87   as=0.87   pd=6.58   ps=6.58      $ 1 unit of switch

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
