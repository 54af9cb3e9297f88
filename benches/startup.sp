VCO start-up from the enable edge, seeded tank noise, core with loads
.include core_fixture.inc
.param nsigma=0 rshort=1e12

* EN held low for 1 us, then raised
ven ens 0 pulse(0 {vdd} 1u 200p 200p 1 2)
ren ens en 1k

* tank thermal noise, seeded by the run
* A current source with trrandom gives a wrong rms in ngspice, so a unit Gaussian
* voltage drives a transconductance instead. The run reads the transconductance's own
* current, so a missing drive fails it.
* Steps of 50 ps hold a 10 GHz band, well past the tank's, at a third less run time than 20 ps.
vnoise unit 0 dc 0 trrandom(2 50p 0.99u 1 0)
gnoise vp vn unit 0 {nsigma}

* noiseless shorts, closed only for the noise sizing run
rshortp vp mid {rshort} noisy=0
rshortn vn mid {rshort} noisy=0
* noise input reference, unconnected
vnoiseref nref 0 dc 0 ac 1
rnoiseref nref 0 1k noisy=0

vmid mid 0 0

.control
set num_threads=1
let kelvin = 0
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

 * size the noise current from the disabled tank's own noise
 alterparam rshort=1
 alterparam nsigma=0
 reset
 noise v(vp,vn) vnoiseref lin 1 2.44e9 2.44e9
 let density = onoise_spectrum^2/4
 let sigma = sqrt(density/(2*50e-12))
 echo "startup_noise setting $setting density_a2hz $&density sigma_a $&sigma"

 * grow from noise after the enable edge
 alterparam rshort=1e12
 set sigma = "$&sigma"
 alterparam nsigma=$sigma
 reset
 save vp vn en i(vdd) @gnoise[i]
 tran 20p 1.12u 0 1n
 let vd = v(vp) - v(vn)
 let supply = -i(vdd)
 meas tran awin pp vd from=1.11u to=1.12u
 meas tran ifinal avg supply from=1.11u to=1.12u
 meas tran tedge when v(en)=0.6 rise=1
 let target = 0.45*awin
 let itarget = 0.9*ifinal
 meas tran tgrown when vd=target rise=1 from=1u
 meas tran ttail when supply=itarget rise=1 from=1u
 meas tran driverms rms @gnoise[i] from=1u to=1.12u
 let noiserms = driverms/$sigma
 let t90 = (tgrown - tedge)*1e9
 let tail90 = (ttail - tedge)*1e9
 echo "startup_point setting $setting noise_rms $&noiserms t90_ns $&t90 tail90_ns $&tail90 win_vpp $&awin window_ns 110"

 * envelope for the datasheet, peak-to-peak over each nanosecond from the edge
 let step = 0
 while step < 110
  let from = tedge + step*1e-9
  let to = from + 1e-9
  meas tran envelope pp vd from=$&from to=$&to
  echo "startup_envelope setting $setting t_ns $&step vpp $&envelope"
  let step = step + 1
 end
 destroy all
end
.endc
.end
