* ============================================================================
* line_common.sp    Bias input, level loop and dummy load of the line
* ============================================================================

.subckt line_common filterp filtern t4p t4n bleed ibcm vdd vss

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
* equals every cell's output level, and drives the bleeders of all cells.
* Its tap 4 devices also stand for part of the next section's gm1 pair in
* the load on cell 4.
xsap    bleed     t4p       sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ gm1-like load on tap 4
xsan    bleed     t4n       sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ gm1-like load on tap 4
xsfp    nb        filterp   sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ filtered level
xsfn    nb        filtern   sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ filtered level
xst     sc        ibcm      vss       vss       sky130_fd_pr__nfet_01v8      w=32    l=1
+ ad=9.28   as=9.28   pd=64.58  ps=64.58     $ 4x bias, 200 uA
xpb     nb        nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ mirror diode
xpa     bleed     nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ mirror output

* ----------------------------------------------------------------------------
* Dummy load on cell 4
* ----------------------------------------------------------------------------
* The dummy is a pair of gate capacitors, the rest of the input load that a
* following section would put on tap 4.
xdop    vss       t4p       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ gate capacitance only
xdon    vss       t4n       vss       vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ gate capacitance only

.ends line_common
