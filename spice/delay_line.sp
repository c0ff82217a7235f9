* ============================================================================
* delay_line.sp    Four all-pass taps with filtered-level loop
* ============================================================================

.subckt delay_line inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1
+ dly0 ibcm ibias vdd vss

* ----------------------------------------------------------------------------
* Bias inputs
* ----------------------------------------------------------------------------
xdgm    ibias     ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=4     l=0.5
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ constant-gm*R, 50 uA
xdir    ibcm      ibcm      vss       vss       sky130_fd_pr__nfet_01v8      w=4     l=1
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ constant-I*R, 50 uA

* ----------------------------------------------------------------------------
* Sections
* ----------------------------------------------------------------------------
xcell1  inp  inn  t1p  t1n  filter1p  filter1n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  bleed  vdd  vss  delay_cell
xcell2  t1p  t1n  t2p  t2n  filter2p  filter2n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  bleed  vdd  vss  delay_cell
xcell3  t2p  t2n  t3p  t3n  filter3p  filter3n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  bleed  vdd  vss  delay_cell
xcell4  t3p  t3n  t4p  t4n  filter4p  filter4n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  bleed  vdd  vss  delay_cell

* ----------------------------------------------------------------------------
* Filtered-level loop and dummy load
* ----------------------------------------------------------------------------
* The loop compares cell 1's filtered pair with the tap 4 pair, whose level
* equals every cell's output level, and drives the bleeders of all cells.
* Its tap 4 devices copy a cell's gm1 devices at 50 uA each, so they are
* also the gm1 half of the dummy load on cell 4.
xsap    bleed     t4p       sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ copy of a gm1 device
xsan    bleed     t4n       sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ copy of a gm1 device
xsfp    nb        filter1p  sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ filtered level
xsfn    nb        filter1n  sc        vss       sky130_fd_pr__nfet_01v8      w=4     l=0.15
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ filtered level
xst     sc        ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=16    l=0.5
+ ad=4.64   as=4.64   pd=32.58  ps=32.58     $ 4x bias, 200 uA
xpb     nb        nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ mirror diode
xpa     bleed     nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=8     l=1
+ ad=2.32   as=2.32   pd=16.58  ps=16.58     $ mirror output

* ----------------------------------------------------------------------------
* Dummy load on cell 4, output half
* ----------------------------------------------------------------------------
xdop    vdd       t4p       sd        vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ copy of an output input device
xdon    vdd       t4n       sd        vss       sky130_fd_pr__nfet_01v8_lvt  w=6     l=0.15
+ ad=1.74   as=1.74   pd=12.58  ps=12.58     $ copy of an output input device
xdto    sd        ibcm      vss       vss       sky130_fd_pr__nfet_01v8      w=48    l=1
+ ad=13.92  as=13.92  pd=96.58  ps=96.58     $ 12x constant-I*R, 300 uA each

.ends delay_line

