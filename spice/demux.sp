* ============================================================================
* demux.sp    1:4 demultiplexer of kit flip-flops
* ============================================================================

.subckt demux d0 d1 d2 d3 d4 d5 d6 clk rst
+ out0 out1 out2 out3 out4 out5 out6
+ out7 out8 out9 out10 out11 out12 out13
+ out14 out15 out16 out17 out18 out19 out20
+ out21 out22 out23 out24 out25 out26 out27
+ clk250 vdd vss

* ----------------------------------------------------------------------------
* Clock tree
* ----------------------------------------------------------------------------
xclockdrive  clk   vss vss vdd vdd clock         sky130_fd_sc_hd__clkbuf_8
xclockinvert clock vss vss vdd vdd clockinverted sky130_fd_sc_hd__clkinv_2

* ----------------------------------------------------------------------------
* Divider 1 GHz to 250 MHz
* ----------------------------------------------------------------------------
* Delay the word clock so that its rising edge falls midway between two updates
* of the shift stages, which change just after each rising edge of the buffered
* clock.
xresetinvert rst                           vss vss vdd vdd resetlow              sky130_fd_sc_hd__inv_1
xhalf        clock count0inverted resetlow vss vss vdd vdd count0 count0inverted sky130_fd_sc_hd__dfrbp_1
xcarry       count0 count1                 vss vss vdd vdd count1next            sky130_fd_sc_hd__xor2_1
xquarter     clock count1next resetlow     vss vss vdd vdd count1                sky130_fd_sc_hd__dfrtp_1
xworddelay   count1                        vss vss vdd vdd count1delayed         sky130_fd_sc_hd__clkdlybuf4s15_1
xwordclock   count1delayed                 vss vss vdd vdd clk250                sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Even inputs, captured on the falling clock edge
* ----------------------------------------------------------------------------
* Retime each even sample through a latch that is open while the buffered clock
* is high, so that no half-period path is left between the falling and the
* rising domain.
xcapture0 clockinverted d0 vss vss vdd vdd capture0  sky130_fd_sc_hd__dfxtp_1
xretime0  capture0 clock   vss vss vdd vdd sample0_3 sky130_fd_sc_hd__dlxtp_1
xshift0_2 clock sample0_3  vss vss vdd vdd sample0_2 sky130_fd_sc_hd__dfxtp_1
xshift0_1 clock sample0_2  vss vss vdd vdd sample0_1 sky130_fd_sc_hd__dfxtp_1
xshift0_0 clock sample0_1  vss vss vdd vdd sample0_0 sky130_fd_sc_hd__dfxtp_1
xcapture1 clockinverted d1 vss vss vdd vdd capture1  sky130_fd_sc_hd__dfxtp_1
xretime1  capture1 clock   vss vss vdd vdd sample1_3 sky130_fd_sc_hd__dlxtp_1
xshift1_2 clock sample1_3  vss vss vdd vdd sample1_2 sky130_fd_sc_hd__dfxtp_1
xshift1_1 clock sample1_2  vss vss vdd vdd sample1_1 sky130_fd_sc_hd__dfxtp_1
xshift1_0 clock sample1_1  vss vss vdd vdd sample1_0 sky130_fd_sc_hd__dfxtp_1
xcapture2 clockinverted d2 vss vss vdd vdd capture2  sky130_fd_sc_hd__dfxtp_1
xretime2  capture2 clock   vss vss vdd vdd sample2_3 sky130_fd_sc_hd__dlxtp_1
xshift2_2 clock sample2_3  vss vss vdd vdd sample2_2 sky130_fd_sc_hd__dfxtp_1
xshift2_1 clock sample2_2  vss vss vdd vdd sample2_1 sky130_fd_sc_hd__dfxtp_1
xshift2_0 clock sample2_1  vss vss vdd vdd sample2_0 sky130_fd_sc_hd__dfxtp_1
xcapture3 clockinverted d3 vss vss vdd vdd capture3  sky130_fd_sc_hd__dfxtp_1
xretime3  capture3 clock   vss vss vdd vdd sample3_3 sky130_fd_sc_hd__dlxtp_1
xshift3_2 clock sample3_3  vss vss vdd vdd sample3_2 sky130_fd_sc_hd__dfxtp_1
xshift3_1 clock sample3_2  vss vss vdd vdd sample3_1 sky130_fd_sc_hd__dfxtp_1
xshift3_0 clock sample3_1  vss vss vdd vdd sample3_0 sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Odd inputs, captured on the rising clock edge
* ----------------------------------------------------------------------------
xshift4_3 clock d4        vss vss vdd vdd sample4_3 sky130_fd_sc_hd__dfxtp_1
xshift4_2 clock sample4_3 vss vss vdd vdd sample4_2 sky130_fd_sc_hd__dfxtp_1
xshift4_1 clock sample4_2 vss vss vdd vdd sample4_1 sky130_fd_sc_hd__dfxtp_1
xshift4_0 clock sample4_1 vss vss vdd vdd sample4_0 sky130_fd_sc_hd__dfxtp_1
xshift5_3 clock d5        vss vss vdd vdd sample5_3 sky130_fd_sc_hd__dfxtp_1
xshift5_2 clock sample5_3 vss vss vdd vdd sample5_2 sky130_fd_sc_hd__dfxtp_1
xshift5_1 clock sample5_2 vss vss vdd vdd sample5_1 sky130_fd_sc_hd__dfxtp_1
xshift5_0 clock sample5_1 vss vss vdd vdd sample5_0 sky130_fd_sc_hd__dfxtp_1
xshift6_3 clock d6        vss vss vdd vdd sample6_3 sky130_fd_sc_hd__dfxtp_1
xshift6_2 clock sample6_3 vss vss vdd vdd sample6_2 sky130_fd_sc_hd__dfxtp_1
xshift6_1 clock sample6_2 vss vss vdd vdd sample6_1 sky130_fd_sc_hd__dfxtp_1
xshift6_0 clock sample6_1 vss vss vdd vdd sample6_0 sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Word register
* ----------------------------------------------------------------------------
xword0  clk250 sample0_0 vss vss vdd vdd out0  sky130_fd_sc_hd__dfxtp_1
xword1  clk250 sample0_1 vss vss vdd vdd out1  sky130_fd_sc_hd__dfxtp_1
xword2  clk250 sample0_2 vss vss vdd vdd out2  sky130_fd_sc_hd__dfxtp_1
xword3  clk250 sample0_3 vss vss vdd vdd out3  sky130_fd_sc_hd__dfxtp_1
xword4  clk250 sample1_0 vss vss vdd vdd out4  sky130_fd_sc_hd__dfxtp_1
xword5  clk250 sample1_1 vss vss vdd vdd out5  sky130_fd_sc_hd__dfxtp_1
xword6  clk250 sample1_2 vss vss vdd vdd out6  sky130_fd_sc_hd__dfxtp_1
xword7  clk250 sample1_3 vss vss vdd vdd out7  sky130_fd_sc_hd__dfxtp_1
xword8  clk250 sample2_0 vss vss vdd vdd out8  sky130_fd_sc_hd__dfxtp_1
xword9  clk250 sample2_1 vss vss vdd vdd out9  sky130_fd_sc_hd__dfxtp_1
xword10 clk250 sample2_2 vss vss vdd vdd out10 sky130_fd_sc_hd__dfxtp_1
xword11 clk250 sample2_3 vss vss vdd vdd out11 sky130_fd_sc_hd__dfxtp_1
xword12 clk250 sample3_0 vss vss vdd vdd out12 sky130_fd_sc_hd__dfxtp_1
xword13 clk250 sample3_1 vss vss vdd vdd out13 sky130_fd_sc_hd__dfxtp_1
xword14 clk250 sample3_2 vss vss vdd vdd out14 sky130_fd_sc_hd__dfxtp_1
xword15 clk250 sample3_3 vss vss vdd vdd out15 sky130_fd_sc_hd__dfxtp_1
xword16 clk250 sample4_0 vss vss vdd vdd out16 sky130_fd_sc_hd__dfxtp_1
xword17 clk250 sample4_1 vss vss vdd vdd out17 sky130_fd_sc_hd__dfxtp_1
xword18 clk250 sample4_2 vss vss vdd vdd out18 sky130_fd_sc_hd__dfxtp_1
xword19 clk250 sample4_3 vss vss vdd vdd out19 sky130_fd_sc_hd__dfxtp_1
xword20 clk250 sample5_0 vss vss vdd vdd out20 sky130_fd_sc_hd__dfxtp_1
xword21 clk250 sample5_1 vss vss vdd vdd out21 sky130_fd_sc_hd__dfxtp_1
xword22 clk250 sample5_2 vss vss vdd vdd out22 sky130_fd_sc_hd__dfxtp_1
xword23 clk250 sample5_3 vss vss vdd vdd out23 sky130_fd_sc_hd__dfxtp_1
xword24 clk250 sample6_0 vss vss vdd vdd out24 sky130_fd_sc_hd__dfxtp_1
xword25 clk250 sample6_1 vss vss vdd vdd out25 sky130_fd_sc_hd__dfxtp_1
xword26 clk250 sample6_2 vss vss vdd vdd out26 sky130_fd_sc_hd__dfxtp_1
xword27 clk250 sample6_3 vss vss vdd vdd out27 sky130_fd_sc_hd__dfxtp_1

.ends demux
