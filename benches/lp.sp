VCO swing across both LP edges, kicked core at code 15 and VTUNE 0 with buffer and detector loads
.include core_fixture.inc
ven ens 0 {vdd}
ren ens en 1k

* kick from the EN-high operating point, about 0.4 V across the tank
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn lp

* LP raised at 20 ns and lowered at 50 ns while the core oscillates
alterparam lprise=20n
alterparam lpfall=50n
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
alterparam tune=0
reset
tran 10p 80n
let vd = v(vp) - v(vn)

* settled normal, low-current and restored swings
meas tran apre pp vd from=10n to=15n
meas tran anormal pp vd from=15n to=20n
meas tran alowpre pp vd from=40n to=45n
meas tran alow pp vd from=45n to=50n
meas tran aafterpre pp vd from=70n to=75n
meas tran aafter pp vd from=75n to=80n
meas tran tlprise when v(lp)=0.5 rise=1
meas tran tlpfall when v(lp)=0.5 fall=1
let risens = tlprise*1e9
let fallns = tlpfall*1e9
echo "lp_point pre_vpp $&apre normal_vpp $&anormal low_pre_vpp $&alowpre low_vpp $&alow after_pre_vpp $&aafterpre after_vpp $&aafter rise_ns $&risens fall_ns $&fallns"

* smallest swing over each nanosecond from 15 ns, across both edges
let step = 15
while step < 80
 let from = step*1e-9
 let to = from + 1e-9
 meas tran envelope pp vd from=$&from to=$&to
 echo "lp_envelope t_ns $&step vpp $&envelope"
 let step = step + 1
end
.endc
.end
