* ============================================================================
* pad_esd.sp    Analog pad with dual-diode protection
* ============================================================================

.subckt pad_esd pad core vdd vss

* ----------------------------------------------------------------------------
* Pad metal
* ----------------------------------------------------------------------------
* The pad's own capacitance is a plain estimate, because the kit has no pad
* device: 60 um x 60 um of met5 over field, about 85 fF to substrate.
cpad     pad    vss    85f

* ----------------------------------------------------------------------------
* Primary diodes
* ----------------------------------------------------------------------------
xdnpad   vss    pad                   sky130_fd_pr__diode_pw2nd_05v5_esd area=39   perim=32  $ to vss, 50 fF at 1.25 V
xdppad   pad    vdd                   sky130_fd_pr__diode_pd2nw_05v5_esd area=39   perim=32  $ to vdd, 38 fF at 0.55 V reverse

* ----------------------------------------------------------------------------
* Isolation and secondary diodes
* ----------------------------------------------------------------------------
xriso    pad    core                  sky130_fd_pr__res_generic_po w=20    l=0.8             $ 1.5 ohm, kept small for the 50 ohm match
xdncore  vss    core                  sky130_fd_pr__diode_pw2nd_05v5_esd area=5.2  perim=12  $ secondary, 7 fF
xdpcore  core   vdd                   sky130_fd_pr__diode_pd2nw_05v5_esd area=5.2  perim=12  $ secondary, 5 fF
.ends pad_esd
