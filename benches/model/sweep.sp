VCO Verilog-A model tuning curve, every code with VTUNE in 50 mV steps up to VDD
.include model_header.spice
.include model_params.spice
.param code=0 step=0

* supply
vdd vdd 0 {vdd}

* reference, code and other pins through source resistance, EN high from time zero and LP low
.include pins.inc
vtune vts 0 {min(0.05*step, vdd)}
rtune vts vtune 1k
ven ens 0 {vdd}
ren ens en 1k
rlp lp 0 1k

* model, with no kick
nvco vp vn en lp iref code0 code1 code2 code3 vtune vdd 0 vcomodel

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
