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
+ ibias  ibcm  supply  vdd  vss  delay_cell
xcell2  t1p  t1n  t2p  t2n  filter2p  filter2n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  supply  vdd  vss  delay_cell
xcell3  t2p  t2n  t3p  t3n  filter3p  filter3n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  supply  vdd  vss  delay_cell
xcell4  t3p  t3n  t4p  t4n  filter4p  filter4n  dly4 dly3 dly2 dly1 dly0
+ ibias  ibcm  supply  vdd  vss  delay_cell

* ----------------------------------------------------------------------------
* Filtered-level loop and dummy load
* ----------------------------------------------------------------------------
* The loop compares cell 1's filtered pair with the tap 4 pair, whose level
* equals every cell's output level, and sets the supply of the gyrators'
* pfet pairs, which feed the filtered nodes. Its tap 4 devices have the gate
* area of a cell's gm1 devices, so they are also the gm1 half of the dummy
* load on cell 4. Keep the overdrive of all four near 0.3 V: a pair at low
* overdrive reads a large tap 4 swing as a level shift, which then moves the
* filtered nodes with the signal power and compresses the cells.
xsap    level     t4p       sc        vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=1.5
+ ad=0.29   as=0.29   pd=2.58   ps=2.58      $ gate of a gm1 device, high overdrive
xsan    level     t4n       sc        vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=1.5
+ ad=0.29   as=0.29   pd=2.58   ps=2.58      $ gate of a gm1 device, high overdrive
xsfp    nb        filter1p  sc        vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=1.5
+ ad=0.29   as=0.29   pd=2.58   ps=2.58      $ high overdrive
xsfn    nb        filter1n  sc        vss       sky130_fd_pr__nfet_01v8_lvt  w=1     l=1.5
+ ad=0.29   as=0.29   pd=2.58   ps=2.58      $ high overdrive
xst     sc        ibias     vss       vss       sky130_fd_pr__nfet_01v8      w=3     l=0.5
+ ad=0.87   as=0.87   pd=6.58   ps=6.58      $ 0.75x bias, 37 uA, low overdrive
xpb     nb        nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=1
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ mirror diode
xpa     level     nb        vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=16    l=1
+ ad=1.16   as=1.16   pd=8.58   ps=8.58      $ mirror output
xpass   supply    level     vdd       vdd       sky130_fd_pr__pfet_01v8_lvt  w=400   l=0.35
+ ad=116    as=116    pd=800.58 ps=800.58    $ 1.4 mA, 0.1 V drop

* ----------------------------------------------------------------------------
* Dummy load on cell 4, output half
* ----------------------------------------------------------------------------
xdop    vdd       t4p       sd        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.4   l=0.15
+ ad=1.57   as=1.57   pd=11.38  ps=11.38     $ copy of an output input device
xdon    vdd       t4n       sd        vss       sky130_fd_pr__nfet_01v8_lvt  w=5.4   l=0.15
+ ad=1.57   as=1.57   pd=11.38  ps=11.38     $ copy of an output input device
xdto    sd        ibcm      vss       vss       sky130_fd_pr__nfet_01v8      w=40    l=1
+ ad=11.6   as=11.6   pd=80.58  ps=80.58     $ 10x constant-I*R, 250 uA each

.ends delay_line
