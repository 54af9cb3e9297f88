VCO bank carry: codes 7 and 8 at both tuning ends, kicked core with loads
.include core_fixture.inc
ven ens 0 {vdd}
ren ens en 1k

* kick from the EN-high operating point, about 0.4 V across the tank
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn
foreach code 0111 1000
 foreach t 0 1
  if $code = 0111
   alterparam code0=1
   alterparam code1=1
   alterparam code2=1
   alterparam code3=0
  else
   alterparam code0=0
   alterparam code1=0
   alterparam code2=0
   alterparam code3=1
  end
  alterparam tune=$t
  reset
  tran 10p 28n
  let vd = v(vp) - v(vn)
  meas tran tfirst when vd=0 rise=1 from=20n
  meas tran tlast when vd=0 rise=15 from=20n
  meas tran apre pp vd from=17n to=20n
  meas tran awin pp vd from=20n to=28n
  let fghz = 14/(tlast - tfirst)/1e9
  echo "carry_point code $code tune $t f_ghz $&fghz pre_vpp $&apre win_vpp $&awin"
  destroy all
 end
end
.endc
.end
