VCO Verilog-A model tuning curve, every code with VTUNE in 50 mV steps up to VDD
.include model_header.spice
.include model_params.spice
.param code=0 step=0

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 50u
rirefout iref 0 1meg

* control pins through source resistance, EN high from time zero
vc0 c0s 0 {vdd*(code - 2*floor(code/2))}
rc0 c0s code0 1k
vc1 c1s 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rc1 c1s code1 1k
vc2 c2s 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rc2 c2s code2 1k
vc3 c3s 0 {vdd*floor(code/8)}
rc3 c3s code3 1k
vtune vts 0 {min(0.05*step, vdd)}
rtune vts vtune 1k
ven ens 0 {vdd}
ren ens en 1k

* model, with no kick
nvco vp vn en iref code0 code1 code2 code3 vtune vdd 0 vcomodel

.control
set num_threads=1
save vp vn

* Steps past VDD hold VTUNE at VDD, and the sweep keeps the first of them.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
 foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27
  alterparam code=$code
  alterparam step=$step
  reset
  tran 5p 28n
  let vd = v(vp) - v(vn)
  meas tran tfirst when vd=0 rise=1 from=20n
  meas tran tlast when vd=0 rise=15 from=20n
  meas tran apre pp vd from=17n to=20n
  meas tran awin pp vd from=20n to=28n
  let fghz = 14/(tlast - tfirst)/1e9
  echo "sweep_point bank $code step $step f_ghz $&fghz pre_vpp $&apre win_vpp $&awin"
  destroy all
 end
end
.endc
.end
