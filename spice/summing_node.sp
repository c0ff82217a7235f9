* ============================================================================
* summing_node.sp    Five tap transconductors on their summing load
* ============================================================================

.subckt summing_node t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n
+ w0_5 w0_4 w0_3 w0_2 w0_1 w0_0 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_5 w2_4 w2_3 w2_2 w2_1 w2_0 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0
+ w4_5 w4_4 w4_3 w4_2 w4_1 w4_0 bias0 bias1 bias2 bias3 bias4
+ sump sumn vdd vss

* ----------------------------------------------------------------------------
* Taps in line order
* ----------------------------------------------------------------------------
xtap0  t0p t0n sump sumn w0_5 w0_4 w0_3 w0_2 w0_1 w0_0 bias0 vdd vss tap_gm size={tap0_size}
xtap1  t1p t1n sump sumn w1_5 w1_4 w1_3 w1_2 w1_1 w1_0 bias1 vdd vss tap_gm size={tap1_size}
xtap2  t2p t2n sump sumn w2_5 w2_4 w2_3 w2_2 w2_1 w2_0 bias2 vdd vss tap_gm size={tap2_size}
xtap3  t3p t3n sump sumn w3_5 w3_4 w3_3 w3_2 w3_1 w3_0 bias3 vdd vss tap_gm size={tap3_size}
xtap4  t4p t4n sump sumn w4_5 w4_4 w4_3 w4_2 w4_1 w4_0 bias4 vdd vss tap_gm size={tap4_size}

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
xsummer  sump sumn vdd vss  summer

.ends summing_node
