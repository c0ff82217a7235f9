term bench
* ============================================================================
* term.sp    Bench of the termination behind pads
* ============================================================================

.param vsupply = {vdd}

vdd      vdd    0      {vsupply}
vddctle  vddc   0      {vsupply}
iref     vdd    iref   20u

* ----------------------------------------------------------------------------
* Test current
* ----------------------------------------------------------------------------
* A 1 A differential test current reads the impedance at the pads directly.
itestp   0      padp   dc 0 ac 1
itestn   padn   0      dc 0 ac 1

* ----------------------------------------------------------------------------
* Pads, termination, CTLE
* ----------------------------------------------------------------------------
xpadp    padp   inp    vddc   0      pad_esd
xpadn    padn   inn    vddc   0      pad_esd
xterm    inp    inn    vcm    vddc   0      term
xctle    inp    inn    outp   outn   ibcm   ibias  vddc   0      ctle
xbias    iref   ibias  gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gm9 gm10 gm11
+        ibcm   ir1 ir2 ir3 ir4 ir5 ir6 ir7 vdd 0 bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* First delay cell and tap 0, 60 fF per side, until their netlists exist
cloadp   outp   0      60f
cloadn   outn   0      60f
cwirep   outp   0      10f
cwiren   outn   0      10f
cwirei   inp    0      10f
cwirein  inn    0      10f
cwireb   ibias  0      10f
cwirec   ibcm   0      10f

* ----------------------------------------------------------------------------
* Unused bias outputs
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
xid1     ir1    ir1    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid2     ir2    ir2    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid3     ir3    ir3    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid4     ir4    ir4    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid5     ir5    ir5    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid6     ir6    ir6    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58
xid7     ir7    ir7    0      0      sky130_fd_pr__nfet_01v8  w=4   l=1    ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let vcmlevel = v(vcm)
let vcmerr = (v(vcm) - 0.694*v(vddc))*1000
echo "vcm_v = $&vcmlevel"
echo "vcm_error_mv = $&vcmerr"
ac lin 1 1k 1k
let zdc = abs(v(padp) - v(padn))
echo "zdiff_dc_ohm = $&zdc"
ac lin 1 1g 1g
let z1g = abs(v(padp) - v(padn))
echo "zdiff_1ghz_ohm = $&z1g"

* cold end
option temp=-40
ac lin 1 1k 1k
let zdc = abs(v(padp) - v(padn))
echo "zdiff_dc_ohm_cold = $&zdc"
ac lin 1 1g 1g
let z1g = abs(v(padp) - v(padn))
echo "zdiff_1ghz_ohm_cold = $&z1g"

* hot end
option temp=105
ac lin 1 1k 1k
let zdc = abs(v(padp) - v(padn))
echo "zdiff_dc_ohm_hot = $&zdc"
ac lin 1 1g 1g
let z1g = abs(v(padp) - v(padn))
echo "zdiff_1ghz_ohm_hot = $&z1g"
.endc
.end
