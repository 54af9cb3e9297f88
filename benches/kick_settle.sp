VCO settling: code 0 at VTUNE 0 for 300 ns against the band run's window
.include core_fixture.inc
ven ens 0 {vdd}
ren ens en 1k

* kick from the EN-high operating point, and the step, as in the band run
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn
alterparam tune=0
reset
tran 10p 300n
let vd = v(vp) - v(vn)

* band run's window, then the last 20 ns
meas tran tfirst when vd=0 rise=1 from=20n
meas tran tlast when vd=0 rise=15 from=20n
meas tran tlatefirst when vd=0 rise=1 from=280n
meas tran tlatelast when vd=0 rise=40 from=280n
meas tran awin pp vd from=20n to=28n
meas tran alate pp vd from=280n to=300n
let f_band_ghz = 14/(tlast - tfirst)/1e9
let f_settled_ghz = 39/(tlatelast - tlatefirst)/1e9
let diff_pct = 100*(f_band_ghz - f_settled_ghz)/f_settled_ghz
print f_band_ghz f_settled_ghz diff_pct awin alate
.endc
.end
