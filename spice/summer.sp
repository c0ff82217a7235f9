* ============================================================================
* summer.sp    Poly resistor load of the tap summing node
* ============================================================================

.subckt summer sump sumn vdd vss

* ----------------------------------------------------------------------------
* Load resistors
* ----------------------------------------------------------------------------
* Sized on the capacitance and direct current that the smaller side taps
* left free. The pole stays above 1.4 GHz at every corner and temperature
* end with the main tap at code 26, and the node's level near 0.78*vdd,
* where the slicers' threshold DACs are lifted to. The taps' pfet feeds and
* bleeders carry most of the direct current.
xloadp1  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=14.3  $ 1.76 k leg, 0.88 k a side
xloadp2  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=14.3  $ 1.76 k leg, 0.88 k a side
xloadn1  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=14.3  $ 1.76 k leg, 0.88 k a side
xloadn2  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=14.3  $ 1.76 k leg, 0.88 k a side

.ends summer
