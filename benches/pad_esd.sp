pad_esd bench
* ============================================================================
* pad_esd.sp    Bench of the analog pad
* ============================================================================

.param vsupply = {vdd}
.param vpad    = {0.694*vdd}

vdd      vdd    0      {vsupply}

* ----------------------------------------------------------------------------
* Capacitance copy
* ----------------------------------------------------------------------------
vac      pad    0      dc {vpad} ac 1
xpad     pad    core   vdd    0      pad_esd
cwire    core   0      10f

* ----------------------------------------------------------------------------
* Leakage copy
* ----------------------------------------------------------------------------
* Read the leakage in the copy's own supply returns, because the kit's diodes
* carry a series resistance of 1e-9 ohm that leaves the pad source's branch
* current with microamperes of rounding noise.
vleak    lpad   0      dc {vpad}
vddleak  lvdd   0      {vsupply}
vssleak  lvss   0      0
xpadleak lpad   lcore  lvdd   lvss   pad_esd
cwirel   lcore  0      10f

.control
set num_threads=1

* corner temperature
op
let leak = (abs(i(vddleak)) + abs(i(vssleak)))*1e12
echo "leakage_pa = $&leak"
ac lin 1 1e9 1e9
let cap = abs(imag(i(vac)))/(2*pi*1e9)*1e15
echo "capacitance_ff = $&cap"

* hot end, worst leakage
option temp=105
op
let leakhot = (abs(i(vddleak)) + abs(i(vssleak)))*1e12
echo "leakage_pa_hot = $&leakhot"
.endc
.end
