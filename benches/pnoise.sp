VCO noise factor and Leeson estimate at both band ends, core with loads
.include core_fixture.inc
.param rshort=1e12 enable=1 vmean=0.5

ven ens 0 {enable*vdd}
ren ens en 1k

* noiseless shorts to the mean bias, closed only for the noise run
rshortp vp mid {rshort} noisy=0
rshortn vn mid {rshort} noisy=0
* noise input reference, unconnected
vnoiseref nref 0 dc 0 ac 1
rnoiseref nref 0 1k noisy=0

vmid mid 0 {vmean}

* differential test current for the loop gain
itest vp vn dc 0 ac 1

* kick from the EN-high operating point, about 0.4 V across the tank
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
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

 * settle the oscillation and take its mean bias
 alterparam rshort=1e12
 alterparam enable=1
 reset
 save vp vn
 tran 5p 20n
 let vd = v(vp) - v(vn)
 meas tran apre pp vd from=9n to=12n
 meas tran awin pp vd from=12n to=20n
 meas tran tfirst when vd=0 rise=1 from=12n
 meas tran tlast when vd=0 rise=15 from=12n
 meas tran meanp avg v(vp) from=12n to=20n
 meas tran meann avg v(vn) from=12n to=20n
 let f0 = 14/(tlast - tfirst)
 let vcm = (meanp + meann)/2
 set f0 = "$&f0"
 set vcm = "$&vcm"
 set apre = "$&apre"
 set awin = "$&awin"
 destroy all

 * small-signal tank conductance with the pair on and off
 alterparam enable=1
 reset
 ac lin 1 $f0 $f0
 let gon = real(1/(v(vp) - v(vn)))
 set gon = "$&gon"
 destroy all
 alterparam enable=0
 reset
 ac lin 1 $f0 $f0
 let goff = real(1/(v(vp) - v(vn)))
 let loopgain = 1 - $gon/goff
 set loopgain = "$&loopgain"
 destroy all

 * noise current into the shorts at the oscillation's mean bias
 alterparam enable=1
 alterparam rshort=1
 alterparam vmean=$vcm
 reset
 noise v(vp,vn) vnoiseref lin 1 $f0 $f0
 let density = onoise_spectrum^2/4
 echo "pnoise_point setting $setting f_hz $f0 pre_vpp $apre win_vpp $awin vcm $vcm density_a2hz $&density loop_gain $loopgain"
 destroy all
end
.endc
.end
