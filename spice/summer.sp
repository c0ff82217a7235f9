* ============================================================================
* summer.sp    Poly resistor load of the tap summing node
* ============================================================================

.subckt summer sump sumn vdd vss

* ----------------------------------------------------------------------------
* Load resistors
* ----------------------------------------------------------------------------
* The pole, not the gain, sets this value: with the slicers' 140 fF, the
* wiring and five tap outputs, 0.51 k a side leaves the pole above 1.3 GHz at ss.
* The taps' pfet feeds carry most of the direct current, so each leg carries
* about 0.45 mA.
xloadp1  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=8.2  $ 1.02 k leg, 0.51 k a side
xloadp2  vdd  sump  vss  sky130_fd_pr__res_high_po  w=3  l=8.2  $ 1.02 k leg, 0.51 k a side
xloadn1  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=8.2  $ 1.02 k leg, 0.51 k a side
xloadn2  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=3  l=8.2  $ 1.02 k leg, 0.51 k a side

.ends summer
