* ============================================================================
* slicer.sp    StrongARM slicer with signed R-2R threshold DAC
* ============================================================================

* ----------------------------------------------------------------------------
* Threshold DAC
* ----------------------------------------------------------------------------
* Two complementary R-2R ladders give vdd*(128 - code)/256 and
* vdd*(128 + code)/256 for a two's-complement code: legs 0 to 6 pass one
* inversion and leg 7 two, and the terminations go to vdd and vss. Each
* auxiliary gate sees its ladder scaled to 0.113 and the rest of its level
* from the lift, which the lift block holds where the auxiliary pair's
* common mode equals the summing node's, so that the pair swings about the
* input pair's level at every temperature and supply and the step is a
* resistor ratio times vdd.
.subckt slicer_dac code7 code6 code5 code4 code3 code2 code1 code0 auxp auxn lift vdd vss

* leg switches
xl0n  lp0   code0 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl0p  lp0   code0 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xl1n  lp1   code1 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl1p  lp1   code1 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xl2n  lp2   code2 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl2p  lp2   code2 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xl3n  lp3   code3 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl3p  lp3   code3 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xl4n  lp4   code4 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl4p  lp4   code4 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xl5n  lp5   code5 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl5p  lp5   code5 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xl6n  lp6   code6 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl6p  lp6   code6 vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xs7n  sign  code7 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42  ps=1.42  $ static, drives one switch
xs7p  sign  code7 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15      ad=0.12 as=0.12 pd=1.42  ps=1.42  $ static, drives one switch
xl7n  lp7   sign  vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xl7p  lp7   sign  vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet

* complementary leg switches
xlc0n ln0   lp0   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc0p ln0   lp0   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc1n ln1   lp1   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc1p ln1   lp1   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc2n ln2   lp2   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc2p ln2   lp2   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc3n ln3   lp3   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc3p ln3   lp3   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc4n ln4   lp4   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc4p ln4   lp4   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc5n ln5   lp5   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc5p ln5   lp5   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc6n ln6   lp6   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc6p ln6   lp6   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
xlc7n ln7   lp7   vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1.1 kohm, 0.5 % of a 2R leg
xlc7p ln7   lp7   vdd   vdd   sky130_fd_pr__pfet_01v8 w=5    l=0.15      ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet

* ladder falling with code
xpt   vdd   pn0   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R termination
xp0   lp0   pn0   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps0  pn0   pn1   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp1   lp1   pn1   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps1  pn1   pn2   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp2   lp2   pn2   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps2  pn2   pn3   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp3   lp3   pn3   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps3  pn3   pn4   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp4   lp4   pn4   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps4  pn4   pn5   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp5   lp5   pn5   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps5  pn5   pn6   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp6   lp6   pn6   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xps6  pn6   lap   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xp7   lp7   lap   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg

* ladder rising with code
xqt   vss   qn0   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R termination
xq0   ln0   qn0   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs0  qn0   qn1   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq1   ln1   qn1   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs1  qn1   qn2   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq2   ln2   qn2   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs2  qn2   qn3   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq3   ln3   qn3   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs3  qn3   qn4   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq4   ln4   qn4   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs4  qn4   qn5   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq5   ln5   qn5   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs5  qn5   qn6   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq6   ln6   qn6   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg
xqs6  qn6   lan   vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, 107 kohm
xq7   ln7   lan   vss   sky130_fd_pr__res_high_po_0p35  l=213.76  $ 2R leg

* scaling to 0.113 and lift
xrsp  lap   auxp  vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, source 2R with the ladder
xrsn  lan   auxn  vss   sky130_fd_pr__res_high_po_0p35  l=106.4   $ unit R, source 2R with the ladder
xupp  lift  auxp  vss   sky130_fd_pr__res_high_po_1p41  l=117.0   $ 0.255 R, 0.887 of the node, wide for matching
xupn  lift  auxn  vss   sky130_fd_pr__res_high_po_1p41  l=117.0   $ 0.255 R, 0.887 of the node, wide for matching

* noise and kickback filter
xcfp  auxp  vss   sky130_fd_pr__cap_mim_m3_1      w=11 l=11   $ 250 fF, 6 ns against 25 kohm
xcfn  auxn  vss   sky130_fd_pr__cap_mim_m3_1      w=11 l=11   $ 250 fF, 6 ns against 25 kohm
.ends slicer_dac

* ----------------------------------------------------------------------------
* Slicer
* ----------------------------------------------------------------------------
* The auxiliary pair is a copy of the input pair on the same integration
* nodes, so the slicer trips where v(inp) - v(inn) = v(auxp) - v(auxn) with
* no gm ratio in the step. The step is then 2*0.113*vdd/256 times the pair's
* dynamic gain ratio, about 1.1 because the input sees 300 ohm and the DAC a
* filtered node.
.subckt slicer inp inn clk code7 code6 code5 code4 code3 code2 code1 code0 q qb lift vdd vss

xdac code7 code6 code5 code4 code3 code2 code1 code0 auxp auxn lift vdd vss slicer_dac

* input and auxiliary pairs
xtail tail  clk   vss   vss   sky130_fd_pr__nfet_01v8 w=20   l=0.15      ad=5.80 as=5.80 pd=40.58 ps=40.58 $ integration nodes fall 0.9 V in 40 ps
xinp  dp    inp   tail  vss   sky130_fd_pr__nfet_01v8 w=8    l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16 $ 5.4 mV sigma of the pair, a light summing node
xinn  dn    inn   tail  vss   sky130_fd_pr__nfet_01v8 w=8    l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16 $ 5.4 mV sigma of the pair, a light summing node
xauxp dp    auxp  tail  vss   sky130_fd_pr__nfet_01v8 w=8    l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16 $ copy of the input pair, so the DAC is linear
xauxn dn    auxn  tail  vss   sky130_fd_pr__nfet_01v8 w=8    l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16 $ copy of the input pair, so the DAC is linear

* regenerative latch
xlnp  outm  outp  dp    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16 $ 0.7 of its mismatch reaches the input
xlnn  outp  outm  dn    vss   sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16 $ 0.7 of its mismatch reaches the input
xlpp  outm  outp  vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ restores the high side, no offset weight
xlpn  outp  outm  vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58  $ restores the high side, no offset weight

* reset switches
* The equalisers clear the previous decision from both node pairs within the
* reset half period, so that it leaves no hysteresis.
xrom  outm  clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ resets 30 fF in 60 ps
xrop  outp  clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ resets 30 fF in 60 ps
xrdp  dp    clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=3    l=0.15      ad=0.87 as=0.87 pd=6.58  ps=6.58  $ resets 50 fF in 70 ps
xrdn  dn    clk   vdd   vdd   sky130_fd_pr__pfet_01v8 w=3    l=0.15      ad=0.87 as=0.87 pd=6.58  ps=6.58  $ resets 50 fF in 70 ps
xeqo  outm  clk   outp  vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ equaliser of the latch nodes
xeqd  dp    clk   dn    vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ equaliser of the integration nodes

* latch output buffers
* Only inverters load the latch nodes, so that their load does not depend on
* the held decision, which would otherwise give millivolts of hysteresis.
xbmn  setb  outm  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same light load on both latch nodes
xbmp  setb  outm  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ same light load on both latch nodes
xbpn  rstb  outp  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ same light load on both latch nodes
xbpp  rstb  outp  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ same light load on both latch nodes
xdmn  setd  setb  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives one 2 um pfet
xdmp  setd  setb  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ falling edge matters only
xdpn  rstd  rstb  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives one 2 um pfet
xdpp  rstd  rstb  vdd   vdd   sky130_fd_pr__pfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ falling edge matters only

* SR latch, driven pull-up and pull-down with weak keepers
xqup  q     setd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 15 fF in 25 ps
xqdn  q     rstb  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 15 fF in 25 ps
xbup  qb    rstd  vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 15 fF in 25 ps
xbdn  qb    setb  vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29 as=0.29 pd=2.58  ps=2.58  $ 15 fF in 25 ps
xkqn  q     qb    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.3       ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper, a fifth of the drivers
xkqp  q     qb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.3       ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper, a fifth of the drivers
xkbn  qb    q     vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.3       ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper, a fifth of the drivers
xkbp  qb    q     vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.3       ad=0.12 as=0.12 pd=1.42  ps=1.42  $ keeper, a fifth of the drivers
.ends slicer
