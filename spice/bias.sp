* ============================================================================
* bias.sp    Constant-gm*R and constant-I*R bias generator
* ============================================================================
* The gm replica is nfet_01v8 W=4 L=0.15 at 49 uA (12.3 uA/um, gm/ID 13) and
* Vds 0.8 V at tt. A device whose gm must track runs at that density, L and
* Vds: its gm*R is 1.10 against res_high_po W=1 L=4 (1.68 k), so a load of
* that type and W needs R = 1.68 k * gmR/1.10. Keep Vds near 0.8 V, because
* gm at L=0.15 moves 15 percent between Vds 0.6 and 0.9 V.
* The ir kind gives I*R = 0.306*vdd on res_high_po W=1 L=33 (11.1 k); a load of
* that type and W drops 0.55 V at 50 uA for each 11.1 k, scaled by the mirror.

.subckt bias iref gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+ ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd vss

* ----------------------------------------------------------------------------
* Reference input
* ----------------------------------------------------------------------------
xref     iref   iref   vss    vss     sky130_fd_pr__nfet_01v8      w=8     l=1           ad=2.32    as=2.32    pd=16.58   ps=16.58  $ Vgs 0.7 V at 20 uA
xrefsink pref   iref   vss    vss     sky130_fd_pr__nfet_01v8      w=8     l=1           ad=2.32    as=2.32    pd=16.58   ps=16.58  $ copy of iref
xpref    pref   pref   vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=8     l=1           ad=2.32    as=2.32    pd=16.58   ps=16.58  $ Vsg 0.8 V at 20 uA
xgmtail  gmtail iref   vss    vss     sky130_fd_pr__nfet_01v8      w=8     l=1           ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 20 uA, Vdsat 0.12 V

* ----------------------------------------------------------------------------
* Constant-gm servo
* ----------------------------------------------------------------------------
* Four replicas at 2*I each and four at I each, so their Vgs step is the gm
* of the midpoint density times I. The amplifier forces that step onto 4*I
* through rx, four of the 1.6 k in parallel, which holds gm = 1/(1.6 k). Each
* replica is its own instance so that their mismatch averages, and the step
* of about 48 mV is twice the first servo's: with one replica on each side
* and a 0.5*I step the gm outputs spread 10 to 109 uA over ten mismatch
* samples. The outputs copy 1.63*I, near the midpoint density on a W=4
* device.
xunita   nrepa  pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     m=4   ad=5.8     as=5.8     pd=40.58   ps=40.58  $ 4*I, I 30 uA at tt
xextra   nrepa  pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     m=4   ad=5.8     as=5.8     pd=40.58   ps=40.58  $ second 4*I into the a replicas
xstep    nstep  pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     m=4   ad=5.8     as=5.8     pd=40.58   ps=40.58  $ 4*I through rx
xrx      nstep  nrepb  vss            sky130_fd_pr__res_high_po    w=1     l=4     m=4                                              $ 0.4 k
xrepa1   nrepa  nrepa  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at 2*I
xrepa2   nrepa  nrepa  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at 2*I
xrepa3   nrepa  nrepa  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at 2*I
xrepa4   nrepa  nrepa  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at 2*I
xrepb1   nrepb  nrepb  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at I
xrepb2   nrepb  nrepb  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at I
xrepb3   nrepb  nrepb  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at I
xrepb4   nrepb  nrepb  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica at I
xsvpa    svd    nstep  gmtail vss     sky130_fd_pr__nfet_01v8_lvt  w=16    l=2           ad=4.64    as=4.64    pd=32.58   ps=32.58  $ 10 uA, four times the area for offset
xsvpb    pgm    nrepa  gmtail vss     sky130_fd_pr__nfet_01v8_lvt  w=16    l=2           ad=4.64    as=4.64    pd=32.58   ps=32.58  $ 10 uA, four times the area for offset
xsvla    svd    svd    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=4     l=2           ad=1.16    as=1.16    pd=8.58    ps=8.58   $ long, low systematic offset
xsvlb    pgm    svd    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=4     l=2           ad=1.16    as=1.16    pd=8.58    ps=8.58   $ long, low systematic offset
xcgm     pgm    vdd                   sky130_fd_pr__cap_mim_m3_1   w=20    l=20                                                     $ dominant pole of the servo

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
xkickp   kick   pref   vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=1     l=4           ad=0.29    as=0.29    pd=2.58    ps=2.58   $ 2.5 uA pull-up
xkickn   kick   nrepa  vss    vss     sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58    as=0.58    pd=4.58    ps=4.58   $ holds kick low once running
xkick    pgm    kick   vss    vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5         ad=0.29    as=0.29    pd=2.58    ps=2.58   $ pulls the mirror on from zero

* ----------------------------------------------------------------------------
* Constant-I*R loop
* ----------------------------------------------------------------------------
* The divider is res_high_po: the voltage term of res_xhigh_po overflowed in
* the lane's operating point under KLU (note 27).
xdivtop0 vdd    div1   vss            sky130_fd_pr__res_high_po_0p35 l=30.8                                                           $ 9 of 13 units, 31 k each
xdivtop1 div1   div2   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop2 div2   div3   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop3 div3   div4   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop4 div4   div5   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop5 div5   div6   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop6 div6   div7   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop7 div7   div8   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivtop8 div8   vref   vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot0 vref   div9   vss            sky130_fd_pr__res_high_po_0p35 l=30.8                                                           $ 4 of 13, vref 0.308*vdd
xdivbot1 div9   div10  vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot2 div10  div11  vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xdivbot3 div11  vss    vss            sky130_fd_pr__res_high_po_0p35 l=30.8
xtail    tail   pref   vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=8     l=1           ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 20 uA tail
xampa    ampd   nrep   tail   vdd     sky130_fd_pr__pfet_01v8_lvt  w=2     l=1           ad=0.58    as=0.58    pd=4.58    ps=4.58   $ gm/ID 15 at 10 uA
xampb    pir    vref   tail   vdd     sky130_fd_pr__pfet_01v8_lvt  w=2     l=1           ad=0.58    as=0.58    pd=4.58    ps=4.58   $ gm/ID 15 at 10 uA
xloada   ampd   ampd   vss    vss     sky130_fd_pr__nfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58    ps=4.58   $ mirror load
xloadb   pir    ampd   vss    vss     sky130_fd_pr__nfet_01v8      w=2     l=1           ad=0.58    as=0.58    pd=4.58    ps=4.58   $ mirror load
xrep     nrep   pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58  $ same as each ir output
xrrep    nrep   vss    vss            sky130_fd_pr__res_high_po    w=1     l=33                                                     $ 0.55 V at 50 uA
xcir     pir    vdd                   sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                                     $ dominant pole of the loop

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
xgm0     gm0    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78   $ 1.63*I
xgm1     gm1    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm2     gm2    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm3     gm3    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm4     gm4    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm5     gm5    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm6     gm6    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm7     gm7    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm8     gm8    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm9     gm9    pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm10    gm10   pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xgm11    gm11   pgm    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=32.6  l=1           ad=9.454   as=9.454   pd=65.78   ps=65.78
xir0     ir0    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58  $ 1:1 copy of the replica
xir1     ir1    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
xir2     ir2    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
xir3     ir3    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
xir4     ir4    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
xir5     ir5    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
xir6     ir6    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
xir7     ir7    pir    vdd    vdd     sky130_fd_pr__pfet_01v8_lvt  w=6     l=1           ad=1.74    as=1.74    pd=12.58   ps=12.58
.ends bias
