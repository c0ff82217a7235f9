* ============================================================================
* line_common.sp    Bias input, level loop and header of the line
* ============================================================================

.subckt line_common filterp filtern t4p t4n ftop ibcm vdd vss

* ----------------------------------------------------------------------------
* Bias input
* ----------------------------------------------------------------------------
* Every tail of the line mirrors the I*R input.
xdir    ibcm      ibcm      vss       vss       sky130_fd_pr__nfet_01v8      w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ constant-I*R, 50 uA, 6.25 uA a square

* ----------------------------------------------------------------------------
* Filtered-level loop
* ----------------------------------------------------------------------------
* The loop compares cell 1's filtered pair with the tap 4 pair, whose level
* equals every cell's output level, and lowers ftop through the header until
* they agree. Its tap 4 pair also stands for the next section's input pairs
* in the load on cell 4, so it is three of the filtered pair's devices, and
* the mirror three of its diode. Keep them as multiples, not one wide device:
* three fingers drawn as one device three times as wide carried 3.45 times the
* current, and the loop kept 10 to 14 mV of offset.
xsap    level     t4p       sc        vss       sky130_fd_pr__nfet_01v8      w=7.4   l=0.15  m=3
+ ad=2.15   as=2.15   pd=15.38  ps=15.38     $ gm1 and output-pair load on tap 4
xsan    level     t4n       sc        vss       sky130_fd_pr__nfet_01v8      w=7.4   l=0.15  m=3
+ ad=2.15   as=2.15   pd=15.38  ps=15.38     $ gm1 and output-pair load on tap 4
xsfp    nb        filterp   sc        vss       sky130_fd_pr__nfet_01v8      w=7.4   l=0.15
+ ad=2.15   as=2.15   pd=15.38  ps=15.38     $ filtered level, light on the node
xsfn    nb        filtern   sc        vss       sky130_fd_pr__nfet_01v8      w=7.4   l=0.15
+ ad=2.15   as=2.15   pd=15.38  ps=15.38     $ filtered level, light on the node
xst     sc        ibcm      vss       vss       sky130_fd_pr__nfet_01v8      w=32    l=1
+ ad=9.28   as=9.28   pd=64.58  ps=64.58     $ 4x bias, 200 uA
xpb     nb        nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ mirror diode
xpa     level     nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1     m=3
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ mirror output, three diodes

* ----------------------------------------------------------------------------
* Header
* ----------------------------------------------------------------------------
* One header feeds the filtered loads of all four cells. Its gate is the
* loop's output and a large capacitance, which sets the loop's dominant pole.
xhd     ftop      level     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=370   l=0.35
+ ad=107.3  as=107.3  pd=740.58 ps=740.58    $ 2.8 mA at 0.15 V with its gate mid-rail
.ends line_common
