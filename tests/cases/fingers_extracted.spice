* pair, extracted by Magic
* A hand-written case in the form of signoff's extraction. Three fingers of
* one nfet, the middle one turned, a lone finger, a turned pair at two
* lengths, a turned pfet pair, a resistor, a MIM and wiring capacitors.
.subckt pair inp inn outp outn tail bias vdd vss
X0 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 tail inp outp vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.2 as=0.2 ps=1.6 w=2 l=0.15
X2 outp inp tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29
+ as=0.58 ps=4.58 w=2 l=0.15
X3 outn inn tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X5 vss bias tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X6 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.5
X7 vdd outn outp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.15 ps=1.3 w=1 l=0.5
X8 tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 outp outn vss sky130_fd_pr__res_high_po_0p35 l=20
X10 outn tail sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 outp outn 1.5e-15
Cw1 inp tail 2e-16
.ends pair
