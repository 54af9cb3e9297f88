VCO Verilog-A model at the fit, check and low-current points, with EN high from time zero and from an edge
.include model_header.spice
.include model_params.spice
.param code=0 tune=0 lp=0 edge=0

* supply
vdd vdd 0 {vdd}

* reference, code and other pins through source resistance, EN high from time zero or rising at 2 ns
.include pins.inc
vtune vts 0 {tune*vdd}
rtune vts vtune 1k
ven ens 0 pwl(0 {vdd*(1-edge)} 2n {vdd*(1-edge)} 2.05n {vdd})
ren ens en 1k
vlp lps 0 {lp*vdd}
rlp lps lp 1k

* model, with no kick
nvco vp vn en lp iref code0 code1 code2 code3 vtune vdd 0 vcomodel

.control
set num_threads=1
save vp vn vdd#branch

* fit points at codes 0 and 15, the check points at 5, 10 and code 0 at VDD/2,
* then codes 0 and 15 at VDD/2 in low current
set codes = ( 0 0 15 15 5 10 0 0 15 )
set tunes = ( 0 1 0 1 0 1 0.5 0.5 0.5 )
set lows = ( 0 0 0 0 0 0 0 1 1 )
foreach index 1 2 3 4 5 6 7 8 9
 set code = $codes[$index]
 set t = $tunes[$index]
 set low = $lows[$index]
 alterparam code=$code
 alterparam tune=$t
 alterparam lp=$low
 reset
 tran 5p 28n
 let vd = v(vp) - v(vn)
 let vcm = (v(vp) + v(vn))/2
 meas tran tfirst when vd=0 rise=1 from=20n
 meas tran tlast when vd=0 rise=15 from=20n
 meas tran apre pp vd from=17n to=20n
 meas tran awin pp vd from=20n to=28n
 meas tran cm avg vcm from=20n to=28n
 meas tran isupply avg vdd#branch from=20n to=28n
 let level = 0.45*awin
 meas tran tcross when vd=$&level rise=1
 let fghz = 14/(tlast - tfirst)/1e9
 let ima = -isupply*1e3
 let t90 = tcross*1e9
 echo "model_point bank $code tune $t lp $low edge 0 f_ghz $&fghz pre_vpp $&apre win_vpp $&awin vcm $&cm idd_ma $&ima t90_ns $&t90"
 destroy all
end

* EN edge at 2 ns, code 5 at VTUNE 0
  alterparam code=5
  alterparam tune=0
  alterparam lp=0
  alterparam edge=1
  reset
  tran 5p 28n
  let vd = v(vp) - v(vn)
  let vcm = (v(vp) + v(vn))/2
  meas tran tfirst when vd=0 rise=1 from=20n
  meas tran tlast when vd=0 rise=15 from=20n
  meas tran apre pp vd from=17n to=20n
  meas tran awin pp vd from=20n to=28n
  meas tran cm avg vcm from=20n to=28n
  meas tran isupply avg vdd#branch from=20n to=28n
  let level = 0.45*awin
  meas tran tcross when vd=$&level rise=1
  let fghz = 14/(tlast - tfirst)/1e9
  let ima = -isupply*1e3
  let t90 = (tcross - 2e-9)*1e9
  echo "model_point bank 5 tune 0 lp 0 edge 1 f_ghz $&fghz pre_vpp $&apre win_vpp $&awin vcm $&cm idd_ma $&ima t90_ns $&t90"
.endc
.end
