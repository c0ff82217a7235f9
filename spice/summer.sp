* ============================================================================
* summer.sp    Poly resistor load of the tap summing node
* ============================================================================

.subckt summer sump sumn vdd vss

* ----------------------------------------------------------------------------
* Load resistors
* ----------------------------------------------------------------------------
* The pole, not the gain, sets this value. The seven slicers' inputs are half
* the node's capacitance and the five tap outputs most of the rest, and
* 0.59 k a side leaves the pole above 1.35 GHz at ss and -40 C. The taps' pfet
* feeds and bleeders carry most of the direct current, so each leg carries
* about 0.4 mA.
xloadp1  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=9.7   $ 1.19 k leg, 0.59 k a side
xloadp2  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=9.7   $ 1.19 k leg, 0.59 k a side
xloadn1  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=9.7   $ 1.19 k leg, 0.59 k a side
xloadn2  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=9.7   $ 1.19 k leg, 0.59 k a side

.ends summer
