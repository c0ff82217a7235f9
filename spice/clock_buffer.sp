* ============================================================================
* clock_buffer.sp    Matched even and odd slicer clock drivers
* ============================================================================

* ----------------------------------------------------------------------------
* One phase
* ----------------------------------------------------------------------------
* The slicer and demux branches split after a shared input inverter, so
* the two phases are identical up to their outside loads.
.subckt clock_phase ck slc dmx vdd vss
xin1n  ckb  ck   vss vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 80 fF on the 50 ohm source, 4 ps
xin1p  ckb  ck   vdd vdd sky130_fd_pr__pfet_01v8 w=40  l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ equal rise and fall
xsl2n  slc  ckb  vss vss sky130_fd_pr__nfet_01v8 w=28  l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 30 ps 20-80 % into 250 fF
xsl2p  slc  ckb  vdd vdd sky130_fd_pr__pfet_01v8 w=70  l=0.15 ad=20.3 as=20.3 pd=140.6 ps=140.6 $ equal rise and fall
xdm2n  dmx  ckb  vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58  $ 25 ps into the demux clock input and wire
xdm2p  dmx  ckb  vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ equal rise and fall
.ends clock_phase

* ----------------------------------------------------------------------------
* Slicer clock load
* ----------------------------------------------------------------------------
* One slicer's clocked gates, so that the odd phase with three slicers
* carries the load of the even phase with four. Its sizes follow the slicer's
* tail, resets and equalisers.
.subckt clock_load clk vdd vss
xtail  vss  clk vss vss sky130_fd_pr__nfet_01v8 w=20  l=0.15 ad=5.80 as=5.80 pd=40.58 ps=40.58 $ slicer tail
xreset vdd  clk vdd vdd sky130_fd_pr__pfet_01v8 w=14  l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ slicer resets and equalisers
.ends clock_load

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
.subckt clock_buffer cke cko cke_slc cko_slc cke_dmx vdd vss
xeven cke cke_slc cke_dmx    vdd vss clock_phase
xodd  cko cko_slc odd_dmx    vdd vss clock_phase

* fourth slicer's load on the odd phase
* The odd demux branch stays unloaded; it only matches the input stage.
xslot cko_slc vdd vss clock_load
.ends clock_buffer
