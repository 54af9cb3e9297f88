VCO swing at both tuning extremes, kicked core with buffer and detector loads
.include core_fixture.inc
ven ens 0 {vdd}
ren ens en 1k

* kick from the EN-high operating point, about 0.4 V across the tank
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn vdd xcore.xtail.tail

* highest setting, then lowest
foreach setting 0 1
 if $setting = 0
  alterparam code0=0
  alterparam code1=0
  alterparam code2=0
  alterparam code3=0
  alterparam tune=1
 else
  alterparam code0=1
  alterparam code1=1
  alterparam code2=1
  alterparam code3=1
  alterparam tune=0
 end
 reset
 tran 10p 20n
 let vd = v(vp) - v(vn)
 let vds = v(vdd) - v(xcore.xtail.tail)
 meas tran apre pp vd from=9n to=12n
 meas tran awin pp vd from=12n to=20n
 meas tran vdsmin min vds from=12n to=20n
 meas tran tfirst when vd=0 rise=1 from=12n
 meas tran tlast when vd=0 rise=15 from=12n
 let fghz = 14/(tlast - tfirst)/1e9
 echo "swing_point setting $setting f_ghz $&fghz pre_vpp $&apre win_vpp $&awin tail_vds $&vdsmin"
 destroy all
end
.endc
.end
