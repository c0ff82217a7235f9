* ============================================================================
* summer.sp    Poly resistor load of the tap summing node
* ============================================================================

.subckt summer sump sumn vdd vss

* ----------------------------------------------------------------------------
* Load resistors
* ----------------------------------------------------------------------------
* The pole, not the gain, sets this value. The seven slicers' inputs and the
* five tap outputs give most of the node's capacitance, and 0.71 k a side
* leaves the pole at 1.39 GHz at ff and 105 C, the lowest point. The taps'
* pfet feeds and bleeders carry most of the direct current.
xloadp1  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=11.6  $ 1.43 k leg, 0.71 k a side
xloadp2  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=11.6  $ 1.43 k leg, 0.71 k a side
xloadn1  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=11.6  $ 1.43 k leg, 0.71 k a side
xloadn2  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=11.6  $ 1.43 k leg, 0.71 k a side

.ends summer
