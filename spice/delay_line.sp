* ============================================================================
* delay_line.sp    Four all-pass sections of 375 ps
* ============================================================================

.subckt delay_line inp inn t1p t1n t2p t2n t3p t3n t4p t4n dly4 dly3 dly2 dly1
+ dly0 ibcm ibias vdd vss

* ----------------------------------------------------------------------------
* Sections
* ----------------------------------------------------------------------------
xcell1  inp  inn  t1p  t1n  filter1p  filter1n  dly4 dly3 dly2 dly1 dly0
+ ibcm  ibcm  ftop   vdd  vss  delay_cell
xcell2  t1p  t1n  t2p  t2n  filter2p  filter2n  dly4 dly3 dly2 dly1 dly0
+ ibcm  ibcm  ftop   vdd  vss  delay_cell
xcell3  t2p  t2n  t3p  t3n  filter3p  filter3n  dly4 dly3 dly2 dly1 dly0
+ ibcm  ibcm  ftop   vdd  vss  delay_cell
xcell4  t3p  t3n  t4p  t4n  filter4p  filter4n  dly4 dly3 dly2 dly1 dly0
+ ibcm  ibcm  ftop   vdd  vss  delay_cell

* ----------------------------------------------------------------------------
* Bias input, filtered-level loop and header
* ----------------------------------------------------------------------------
* Leave ibias unconnected: over the mismatch samples the gm kind's current
* into the line ran from 10 to 110 uA against 47 uA, which latched the line
* or lost its crossings, while the I*R kind stayed within 47 to 51 uA.
xcommon filter1p  filter1n  t4p  t4n  ftop   ibcm  vdd  vss  line_common

.ends delay_line

