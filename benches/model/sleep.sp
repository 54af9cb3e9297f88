VCO core sleep current on transistors, EN falling on a still core with loads
.include header.spice
.include cells.spice
.include fixture.inc

* No kick, so that the tank rests at its EN-high operating point and the steps
* can grow once the bias nodes stop moving.

.control
set num_threads=1
save vp vn vddc#branch viref#branch

* EN high from the operating point, low from 20 ns, window 1.0 to 1.5 us after the edge
alterparam tsleep=20n
reset
tran 10p 1.52u 0 10n
let vd = v(vp) - v(vn)
let supply = -vddc#branch
let reference = viref#branch
meas tran iawake avg supply from=10n to=20n
meas tran irefawake avg reference from=10n to=20n
meas tran awin pp vd from=1.02u to=1.52u
meas tran isupply avg supply from=1.02u to=1.52u
meas tran ireference avg reference from=1.02u to=1.52u
let awakeua = iawake*1e6
let refawakeua = irefawake*1e6
let iddua = isupply*1e6
let irefua = ireference*1e6
echo "sleep_point awake_ua $&awakeua awake_iref_ua $&refawakeua win_vpp $&awin idd_ua $&iddua iref_ua $&irefua edge_ns 20 window_from_ns 1020 window_to_ns 1520"
.endc
.end
