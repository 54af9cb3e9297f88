VCO band: 16 codes at both tuning ends, kicked core with buffer and detector loads
.include core_fixture.inc
ven ens 0 {vdd}
ren ens en 1k

* kick from the EN-high operating point, about 0.4 V across the tank
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

* The window opens 20 ns after the kick, when the PMOS gates and VBP have taken up
* the oscillation's own bias, so that the frequency is within 0.1% of a 300 ns run
* at the same step (make kick-settle). The largest step of 10 ps reads every code
* 0.12 to 0.16% low against 5 ps at slow, a tenth of the margin at the band's top.

.control
set num_threads=1
save vp vn
foreach b3 0 1
 foreach b2 0 1
  foreach b1 0 1
   foreach b0 0 1
    foreach t 0 1
     alterparam code0=$b0
     alterparam code1=$b1
     alterparam code2=$b2
     alterparam code3=$b3
     alterparam tune=$t
     reset
     tran 10p 28n
     let vd = v(vp) - v(vn)
     meas tran tfirst when vd=0 rise=1 from=20n
     meas tran tlast when vd=0 rise=15 from=20n
     meas tran apre pp vd from=17n to=20n
     meas tran awin pp vd from=20n to=28n
     let fghz = 14/(tlast - tfirst)/1e9
     echo "band_point code $b3$b2$b1$b0 tune $t f_ghz $&fghz pre_vpp $&apre win_vpp $&awin"
     destroy all
    end
   end
  end
 end
end
.endc
.end
