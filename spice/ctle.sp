* ============================================================================
* ctle.sp    Source-degenerated CTLE with MIM peaking
* ============================================================================

.subckt ctle inp inn outp outn ibcm ibias vdd vss

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xcm      vdd    top    vss            sky130_fd_pr__res_high_po    w=8     l=5.35                                                   $ 270 ohm, common-mode drop only
xloadp   top    outp   vss            sky130_fd_pr__res_high_po    w=4     l=6.87                                                   $ 660 ohm, pole 2.7 GHz on 90 fF
xloadn   top    outn   vss            sky130_fd_pr__res_high_po    w=4     l=6.87                                                   $ 660 ohm, pole 2.7 GHz on 90 fF

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
xinp     outn   inp    srcp   vss     sky130_fd_pr__nfet_01v8      w=7     l=0.15  m=2   ad=2.03    as=2.03    pd=14.58   ps=14.58  $ gm/ID 9, 2/gm a quarter of the degeneration
xinn     outp   inn    srcn   vss     sky130_fd_pr__nfet_01v8      w=7     l=0.15  m=2   ad=2.03    as=2.03    pd=14.58   ps=14.58  $ gm/ID 9, 2/gm a quarter of the degeneration

* ----------------------------------------------------------------------------
* Degeneration
* ----------------------------------------------------------------------------
* The zero follows R*C, which is lowest at ff and highest at ss, and ss also
* receives about 8 % more input from its termination. The capacitor is the
* largest that keeps PRBS peaks behind the channel under 200 mV at ss, which
* leaves ff with about 4.6 dB of boost at 1 GHz.
xdeg     srcp   srcn   vss            sky130_fd_pr__res_high_po    w=2     l=7                                                      $ 1.34 k, DC gain near -3.9 dB
xpeak    srcp   srcn                  sky130_fd_pr__cap_mim_m3_1   w=11    l=11                                                     $ 0.25 pF, zero near 480 MHz

* ----------------------------------------------------------------------------
* Tails
* ----------------------------------------------------------------------------
* The ir kind feeds the tails: the DC gain is a resistor ratio, and I*R of the
* tail on the poly loads then holds the output common mode at 0.694*vdd.
* The gm kind on ibias is only loaded, and is kept for the contract's port order.
xgmload  ibias  ibias  vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=0.15        ad=1.16    as=1.16    pd=8.58    ps=8.58   $ replica density, 50 uA
xmirror  ibcm   ibcm   vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=1     m=2   ad=1.16    as=1.16    pd=8.58    ps=8.58   $ 50 uA from the ir kind
xtailp   srcp   ibcm   vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=1     m=20  ad=1.16    as=1.16    pd=8.58    ps=8.58   $ 10 x at half density, saturated at ss
xtailn   srcn   ibcm   vss    vss     sky130_fd_pr__nfet_01v8      w=4     l=1     m=20  ad=1.16    as=1.16    pd=8.58    ps=8.58   $ 10 x at half density, saturated at ss
.ends ctle
