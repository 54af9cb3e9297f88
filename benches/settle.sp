VCO settling after the enable edge at code 0, VTUNE = VDD/2, seeded tank noise, core with loads
.include core_fixture.inc
.param nsigma=0 rshort=1e12

* EN held low for 1 us, then raised
ven ens 0 pulse(0 {vdd} 1u 200p 200p 1 2)
ren ens en 1k

* tank thermal noise through a transconductance, as in the start-up run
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
alterparam tune=0.5

* size the noise current from the disabled tank's own noise
alterparam rshort=1
reset
noise v(vp,vn) vnoiseref lin 1 2.44e9 2.44e9
let density = onoise_spectrum^2/4
let sigma = sqrt(density/(2*50e-12))
set sigma = "$&sigma"
destroy all

* 200 ns from the enable edge
alterparam rshort=1e12
alterparam nsigma=$sigma
reset
save vp vn en @gnoise[i]
tran 20p 1.2u 0 1n
let vd = v(vp) - v(vn)
meas tran tedge when v(en)=0.6 rise=1
meas tran driverms rms @gnoise[i] from=1u to=1.2u
let noiserms = driverms/$sigma

* 45 cycles from the start of each window
let earlyfrom = tedge + 120e-9
let earlyend = tedge + 140e-9
let latefrom = tedge + 180e-9
let lateend = tedge + 200e-9
meas tran earlyfirst when vd=0 rise=1 from=$&earlyfrom
meas tran earlylast when vd=0 rise=46 from=$&earlyfrom
meas tran latefirst when vd=0 rise=1 from=$&latefrom
meas tran latelast when vd=0 rise=46 from=$&latefrom
meas tran earlyvpp pp vd from=$&earlyfrom to=$&earlyend
meas tran latevpp pp vd from=$&latefrom to=$&lateend
let earlyhz = 45/(earlylast - earlyfirst)
let latehz = 45/(latelast - latefirst)
let ef = (earlyfirst - tedge)*1e9
let et = (earlylast - tedge)*1e9
let lf = (latefirst - tedge)*1e9
let lt = (latelast - tedge)*1e9
echo "settle_point noise_rms $&noiserms early_hz $&earlyhz late_hz $&latehz early_vpp $&earlyvpp late_vpp $&latevpp early_from_ns $&ef early_to_ns $&et early_end_ns 140 late_from_ns $&lf late_to_ns $&lt late_end_ns 200"
.endc
.end
