* ============================================================================
* lift.sp    Threshold DAC lift that follows the summing node
* ============================================================================

.subckt lift sump sumn ibias lift vdd vss

* ----------------------------------------------------------------------------
* Node sense
* ----------------------------------------------------------------------------
* 214 k across the node costs 0.8 % of its gain against the 1.76 k load.
xsensep   sump   sense  vss           sky130_fd_pr__res_high_po_0p35  l=106.4                                                       $ 107 k, light on the node
xsensen   sumn   sense  vss           sky130_fd_pr__res_high_po_0p35  l=106.4                                                       $ 107 k, light on the node

* ----------------------------------------------------------------------------
* Replica of the DACs' common mode
* ----------------------------------------------------------------------------
* Each auxiliary gate sees its up resistor from the lift and its two ladders'
* common mode, vdd/2 behind 2R, so the replica's mid point is their level at
* every code.
xrepup    lift   replica vss          sky130_fd_pr__res_high_po_1p41  l=117.0                                                       $ the DAC's up resistor
xrephi    vdd    replica vss          sky130_fd_pr__res_high_po_0p35  l=425.6                                                       $ 4R, with xreplo 2R to vdd/2
xreplo    replica vss   vss           sky130_fd_pr__res_high_po_0p35  l=425.6                                                       $ 4R, with xrephi 2R to vdd/2

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
xbias     ibias  ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1     m=2   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 2 units, 49 uA from the gm pin
xtail     tail   ibias  vss    vss    sky130_fd_pr__nfet_01v8      w=4     l=1           ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 25 uA
xinsense  drive  sense  tail   vss    sky130_fd_pr__nfet_01v8      w=8     l=1           ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 mV sigma, low in the node's range
xinrep    mirror replica tail  vss    sky130_fd_pr__nfet_01v8      w=8     l=1           ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 1 mV sigma, low in the node's range
xmirror   mirror mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=8     l=2           ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror diode
xload     drive  mirror vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=8     l=2           ad=2.32   as=2.32   pd=16.58  ps=16.58  $ mirror output

* ----------------------------------------------------------------------------
* Lift driver
* ----------------------------------------------------------------------------
* The seven DACs draw about 35 uA from the lift, which sits 0.2 to 0.3 V
* under vdd. The capacitor across the driver splits the amplifier's pole
* from the lift's.
xpass     lift   drive  vdd    vdd    sky130_fd_pr__pfet_01v8_lvt  w=20    l=0.5   nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16  $ 35 uA at 0.2 V Vsd
xmiller   drive  lift                 sky130_fd_pr__cap_mim_m3_1   w=30    l=30                                                     $ 1.9 pF, loop unity gain near 10 MHz
.ends lift
