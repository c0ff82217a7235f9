* ============================================================================
* term.sp    100 ohm poly termination with centre-tap bias
* ============================================================================

.subckt term inp inn vcm vdd vss

* ----------------------------------------------------------------------------
* Termination legs
* ----------------------------------------------------------------------------
xlegp    inp    vcm    vss            sky130_fd_pr__res_high_po    w=20    l=1.66  $ 48.5 ohm, heads included, 1.5 ohm of pad in series
xlegn    inn    vcm    vss            sky130_fd_pr__res_high_po    w=20    l=1.66  $ 48.5 ohm, heads included, 1.5 ohm of pad in series

* ----------------------------------------------------------------------------
* Centre-tap divider
* ----------------------------------------------------------------------------
* The divider is res_high_po: the voltage term of res_xhigh_po overflowed in
* the lane's operating point under KLU (note 27).
xdivtop0 vdd    div1   vss            sky130_fd_pr__res_high_po_0p35 l=30.8          $ 4 of 13 units, 31 k each
xdivtop1 div1   div2   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop2 div2   div3   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop3 div3   vcm    vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot0 vcm    div4   vss            sky130_fd_pr__res_high_po_0p35 l=30.8          $ 9 of 13, vcm 0.692*vdd
xdivbot1 div4   div5   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot2 div5   div6   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot3 div6   div7   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot4 div7   div8   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot5 div8   div9   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot6 div9   div10  vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot7 div10  div11  vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot8 div11  vss    vss            sky130_fd_pr__res_high_po_0p35 l=30.8

* ----------------------------------------------------------------------------
* Centre-tap decoupling
* ----------------------------------------------------------------------------
xdecvss  vcm    vss                   sky130_fd_pr__cap_mim_m3_1   w=17    l=17    $ 0.58 pF, 30 percent of the split
xdecvdd  vdd    vcm                   sky130_fd_pr__cap_mim_m3_1   w=26    l=26    $ 1.35 pF, splits supply steps as the divider does
.ends term
