* ============================================================================
* summer.sp    Poly resistor load of the tap summing node
* ============================================================================

.subckt summer sump sumn vdd vss

* ----------------------------------------------------------------------------
* Load resistors
* ----------------------------------------------------------------------------
* The taps' compression, not the pole, now sets this value. With the
* slicers' pairs at half width the node is light enough for 0.71 k a side at
* a 1.39 GHz pole, but the taps then compressed 2.26 % at ff. At 0.65 k a side
* they compress 1.98 % at ff, and the pole stays at 1.55 GHz at ff and 105 C,
* its lowest point. The taps' pfet feeds and bleeders carry most of the
* direct current.
xloadp1  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=10.6  $ 1.31 k leg, 0.65 k a side
xloadp2  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=10.6  $ 1.31 k leg, 0.65 k a side
xloadn1  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=10.6  $ 1.31 k leg, 0.65 k a side
xloadn2  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=10.6  $ 1.31 k leg, 0.65 k a side

.ends summer
