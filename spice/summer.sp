* ============================================================================
* summer.sp    Poly resistor load of the tap summing node
* ============================================================================

.subckt summer sump sumn vdd vss

* ----------------------------------------------------------------------------
* Load resistors
* ----------------------------------------------------------------------------
* Two 2.85 um legs in parallel on each side keep the five taps' current
* near 0.2 mA per um of poly width.
xloadp1  vdd  sump  vss  sky130_fd_pr__res_high_po  w=2.85  l=5.4  mult=1   $ 759 ohm leg, 379 ohm a side
xloadp2  vdd  sump  vss  sky130_fd_pr__res_high_po  w=2.85  l=5.4  mult=1   $ 759 ohm leg, 379 ohm a side
xloadn1  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=2.85  l=5.4  mult=1   $ 759 ohm leg, 379 ohm a side
xloadn2  vdd  sumn  vss  sky130_fd_pr__res_high_po  w=2.85  l=5.4  mult=1   $ 759 ohm leg, 379 ohm a side

.ends summer
