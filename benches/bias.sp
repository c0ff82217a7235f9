bias bench
* ============================================================================
* bias.sp    Bench of the bias generator
* ============================================================================

.param vsupply = {vdd}

vdd      vdd    0      {vsupply}
iref     vdd    iref   20u

xbias    iref   gm0 gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+        ir0 ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd 0 bias

* ----------------------------------------------------------------------------
* gm probe
* ----------------------------------------------------------------------------
* The probe copy runs at the replica's density, and its drain current over its
* gate swing gives gm without any internal device name.
vgmsense gm0    gmpin  0
xgmdiode gmpin  gmpin  0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ replica density
xgmcopy  gmdrn  gmpin  0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ replica density
vgmdrn   gmdrn  0      0.8                                                                                    $ Vds of the tracking devices
igmac    0      gmpin  dc 0 ac 1u
xrunit   runit  0      0             sky130_fd_pr__res_high_po w=1 l=4                                        $ same as rx
irac     0      runit  dc 0 ac 1u

* ----------------------------------------------------------------------------
* ir probe
* ----------------------------------------------------------------------------
virsense ir0    irpin  0
xirdiode irpin  irpin  0      0      sky130_fd_pr__nfet_01v8  w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ long, so the copy is exact
xircopy  irout  irpin  0      0      sky130_fd_pr__nfet_01v8  w=4   l=2    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1:1 into the load
xirload  vdd    irout  0             sky130_fd_pr__res_high_po w=1 l=33                                      $ 0.55 V drop at 50 uA

* ----------------------------------------------------------------------------
* Other outputs
* ----------------------------------------------------------------------------
xgd1     gm1    gm1    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd2     gm2    gm2    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd3     gm3    gm3    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd4     gm4    gm4    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd5     gm5    gm5    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd6     gm6    gm6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd7     gm7    gm7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd8     gm8    gm8    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd9     gm9    gm9    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd10    gm10   gm10   0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgd11    gm11   gm11   0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xid1     ir1    ir1    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xid2     ir2    ir2    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xid3     ir3    ir3    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xid4     ir4    ir4    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xid5     ir5    ir5    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xid6     ir6    ir6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58
xid7     ir7    ir7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw0      gm0    0      10f
cw1      gm1    0      10f
cw2      gm2    0      10f
cw3      gm3    0      10f
cw4      gm4    0      10f
cw5      gm5    0      10f
cw6      gm6    0      10f
cw7      gm7    0      10f
cw8      gm8    0      10f
cw9      gm9    0      10f
cw10     gm10   0      10f
cw11     gm11   0      10f
cwr0     ir0    0      10f
cwr1     ir1    0      10f
cwr2     ir2    0      10f
cwr3     ir3    0      10f
cwr4     ir4    0      10f
cwr5     ir5    0      10f
cwr6     ir6    0      10f
cwr7     ir7    0      10f
cwref    iref   0      10f

.control
set num_threads=1

* corner temperature
op
let gmua = i(vgmsense)*1e6
let irua = i(virsense)*1e6
let cmv= v(irout)
let cmerr= (v(irout) - 0.694*v(vdd))*1000
let supply = -i(vdd)*1e3
echo "gm_current_ua = $&gmua"
echo "ir_current_ua = $&irua"
echo "ir_cm_v = $&cmv"
echo "ir_cm_error_mv = $&cmerr"
echo "supply_current_ma = $&supply"
ac lin 1 1k 1k
let gmr = abs(i(vgmdrn))/abs(v(gmpin))*abs(v(runit))/1u
echo "gm_r = $&gmr"

* cold end
option temp=-40
op
let gmua = i(vgmsense)*1e6
let irua = i(virsense)*1e6
let cmv= v(irout)
let cmerr= (v(irout) - 0.694*v(vdd))*1000
let supply = -i(vdd)*1e3
echo "gm_current_ua_cold = $&gmua"
echo "ir_current_ua_cold = $&irua"
echo "ir_cm_v_cold = $&cmv"
echo "ir_cm_error_mv_cold = $&cmerr"
echo "supply_current_ma_cold = $&supply"
ac lin 1 1k 1k
let gmr = abs(i(vgmdrn))/abs(v(gmpin))*abs(v(runit))/1u
echo "gm_r_cold = $&gmr"

* hot end
option temp=105
op
let gmua = i(vgmsense)*1e6
let irua = i(virsense)*1e6
let cmv= v(irout)
let cmerr= (v(irout) - 0.694*v(vdd))*1000
let supply = -i(vdd)*1e3
echo "gm_current_ua_hot = $&gmua"
echo "ir_current_ua_hot = $&irua"
echo "ir_cm_v_hot = $&cmv"
echo "ir_cm_error_mv_hot = $&cmerr"
echo "supply_current_ma_hot = $&supply"
ac lin 1 1k 1k
let gmr = abs(i(vgmdrn))/abs(v(gmpin))*abs(v(runit))/1u
echo "gm_r_hot = $&gmr"
.endc
.end
