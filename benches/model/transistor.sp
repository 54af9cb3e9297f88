VCO model fit and check points on transistors, kicked core with buffer and detector loads
.include header.spice
.include cells.spice
.include fixture.inc

* kick from the EN-high operating point, about 0.4 V across the tank
* Fit and check points share the window's small settling offset, so a short run serves.
* It runs 1 ns past the amplitude window, so that twelve periods from 10 ns fit
* at the lowest band end too, wherever the first crossing falls.
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn vddc#branch vddb#branch vddl#branch vddd#branch

* fit points at codes 0 and 15, code 5 at VTUNE 0, code 10 at VDD and code 0 at VDD/2,
* then codes 0 and 15 at VDD/2 in low current
set codes = ( 0 0 15 15 5 10 0 0 15 )
set tunes = ( 0 1 0 1 0 1 0.5 0.5 0.5 )
set lows = ( 0 0 0 0 0 0 0 1 1 )
foreach index 1 2 3 4 5 6 7 8 9
 set code = $codes[$index]
 set t = $tunes[$index]
 set low = $lows[$index]
 alterparam code=$code
 alterparam tune=$t
 alterparam lp=$low
 reset
 tran 5p 17n
 let vd = v(vp) - v(vn)
 let vcm = (v(vp) + v(vn))/2
 meas tran tfirst when vd=0 rise=1 from=10n
 meas tran tlast when vd=0 rise=13 from=10n
 meas tran apre pp vd from=7n to=10n
 meas tran awin pp vd from=10n to=16n
 meas tran cm avg vcm from=10n to=16n
 meas tran icore avg vddc#branch from=10n to=16n
 meas tran ibuffers avg vddb#branch from=10n to=16n
 meas tran iloads avg vddl#branch from=10n to=16n
 meas tran idetector avg vddd#branch from=10n to=16n
 let fghz = 12/(tlast - tfirst)/1e9
 let ima = -icore*1e3
 let bma = -ibuffers*1e3
 let lma = -iloads*1e3
 let dma = -idetector*1e3
 echo "transistor_point bank $code tune $t lp $low f_ghz $&fghz pre_vpp $&apre win_vpp $&awin vcm $&cm idd_ma $&ima buffers_ma $&bma loads_ma $&lma detector_ma $&dma"
 destroy all
end
.endc
.end
