VCO varactor shape on transistors, code 0 between the tuning ends, kicked core with loads
.include header.spice
.include cells.spice
.include fixture.inc

* kick from the EN-high operating point, about 0.4 V across the tank
* Fit and check points share the window's small settling offset, so a 16 ns run serves.
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn vddc#branch

* four steps between the tuning ends at code 0
foreach code 0
 foreach t 0.2 0.4 0.6 0.8
  alterparam code=$code
  alterparam tune=$t
  reset
  tran 5p 16n
  let vd = v(vp) - v(vn)
  let vcm = (v(vp) + v(vn))/2
  meas tran tfirst when vd=0 rise=1 from=10n
  meas tran tlast when vd=0 rise=13 from=10n
  meas tran apre pp vd from=7n to=10n
  meas tran awin pp vd from=10n to=16n
  meas tran cm avg vcm from=10n to=16n
  meas tran icore avg vddc#branch from=10n to=16n
  let fghz = 12/(tlast - tfirst)/1e9
  let ima = -icore*1e3
  echo "shape_point bank $code tune $t f_ghz $&fghz pre_vpp $&apre win_vpp $&awin vcm $&cm idd_ma $&ima"
  destroy all
 end
end
.endc
.end
