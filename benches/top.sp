VCO whole circuit from the enable edge at both tuning extremes
.include ../spice/vco_top.spice
.param code0=0 code1=0 code2=0 code3=0 tune=0 nsigma=0 rshort=1e12 lp=0 tm=0

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 50u
rirefout iref 0 1meg

* control pins through source resistance
ven ens 0 pulse(0 {vdd} 5n 200p 200p 1 2)
ren ens en 1k
vc0 c0s 0 {code0*vdd}
rc0 c0s code0 1k
vc1 c1s 0 {code1*vdd}
rc1 c1s code1 1k
vc2 c2s 0 {code2*vdd}
rc2 c2s code2 1k
vc3 c3s 0 {code3*vdd}
rc3 c3s code3 1k
vtune vts 0 {tune*vdd}
rtune vts vtune 1k
vtm tms 0 {tm*vdd}
rtm tms tm 1k
* low current when lp = 1
vlp lps 0 {lp*vdd}
rlp lps lp 1k

* macro, inductor and pin loads
xtop vp vn en lp iref code0 code1 code2 code3 vtune div tm det dref vdd 0 vco_top
xind vp vn 0 tank_inductor
cdiv div 0 10f
cdet det 0 10p
cdref dref 0 10p

* tank thermal noise, seeded by the run
* A current source with trrandom gives a wrong rms in ngspice, so a unit Gaussian
* voltage drives a transconductance instead. The run reads the transconductance's own
* current, so a missing drive fails it.
* Steps of 50 ps hold a 10 GHz band, well past the tank's, at a third less run time than 20 ps.
* Its steps start 5 ps off the grid of the EN edge, because a noise step that falls on
* the edge's breakpoint stopped the run at slow with "timestep too small".
vnoise unit 0 dc 0 trrandom(2 50p 4.005n 1 0)
gnoise vp vn unit 0 {nsigma}

* noiseless shorts, closed only for the noise sizing run
rshortp vp mid {rshort} noisy=0
rshortn vn mid {rshort} noisy=0
vmid mid 0 0
vnoiseref nref 0 dc 0 ac 1
rnoiseref nref 0 1k noisy=0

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

 * size the noise current from the disabled tank's own noise
 alterparam rshort=1
 alterparam nsigma=0
 reset
 noise v(vp,vn) vnoiseref lin 1 2.44e9 2.44e9
 let density = onoise_spectrum^2/4
 let sigma = sqrt(density/(2*50e-12))
 set sigma = "$&sigma"
 destroy all

 * run from the enable edge
 * Eight DIV periods from 65 ns end by 131 ns at the lowest frequency (2.2 GHz).
 alterparam rshort=1e12
 alterparam nsigma=$sigma
 reset
 save vp vn div i(vdd) @gnoise[i]
 tran 10p 150n 0 20p
 let vd = v(vp) - v(vn)
 let supply = -i(vdd)
 meas tran apre pp vd from=60n to=70n
 meas tran awin pp vd from=140n to=150n
 meas tran divfirst when v(div)=0.6 rise=1 from=65n
 meas tran divlast when v(div)=0.6 rise=9 from=65n
 meas tran oscfirst when vd=0 rise=1 from=divfirst
 meas tran osclast when vd=0 rise=129 from=divfirst
 meas tran idd avg supply from=70n to=150n
 meas tran driverms rms @gnoise[i] from=10n to=150n
 let noiserms = driverms/$sigma
 let fdiv = 8/(divlast - divfirst)
 let fosc = 128/(osclast - oscfirst)
 let ratio = fosc/fdiv
 let iddma = idd*1e3
 let foscghz = fosc/1e9
 echo "top_noise setting $setting sigma_a $sigma drive_rms $&noiserms"
 echo "top_point setting $setting noise_rms $&noiserms f_ghz $&foscghz div_ratio $&ratio idd_ma $&iddma pre_vpp $&apre win_vpp $&awin"
 destroy all
end
.endc
.end
