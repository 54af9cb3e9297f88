VCO sleep current: whole circuit running, then EN low for 1.5 us with IREF flowing
.include ../spice/vco_top.spice
.param lp=0

* supply, and the reference drawn out of its pin through a meter
vdd vdd 0 {vdd}
viref iref irefs 0
iref irefs 0 50u
rirefout irefs 0 1meg

* EN high from the start, low from 20 ns; the circuit runs first, so that the
* prescaler's dynamic nodes and the AC-coupled inputs start from their running levels
ven ens 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
ren ens en 1k
* code 0 at VTUNE = VDD/2, test mode on, so that DET and DREF must be released by EN
vc0 c0s 0 0
rc0 c0s code0 1k
vc1 c1s 0 0
rc1 c1s code1 1k
vc2 c2s 0 0
rc2 c2s code2 1k
vc3 c3s 0 0
rc3 c3s code3 1k
vtune vts 0 {0.5*vdd}
rtune vts vtune 1k
vtm tms 0 {vdd}
rtm tms tm 1k
* low current when lp = 1
vlp lps 0 {lp*vdd}
rlp lps lp 1k

* circuit, inductor and pin loads
xtop vp vn en lp iref code0 code1 code2 code3 vtune div tm det dref vdd 0 vco_top
xind vp vn 0 tank_inductor
cdiv div 0 10f
cdet det 0 10p
cdref dref 0 10p

* kick from the EN-high operating point, so that the core runs before EN falls
ikick vp vn pulse(0 5m 0.5n 20p 20p 100p 1)

.control
set num_threads=1
save vp vn div i(vdd) i(viref)
* Steps of up to 2 ns once the tank has stopped; the oscillating part keeps its
* steps from the truncation error.
tran 10p 1.52u 0 2n
let vd = v(vp) - v(vn)
let supply = -i(vdd)
meas tran apre pp vd from=15n to=20n
meas tran divrise when v(div)=0.6 rise=1 from=1n to=20n
meas tran awin pp vd from=1.02u to=1.52u
meas tran idd avg supply from=1.02u to=1.52u
meas tran ipin avg i(viref) from=1.02u to=1.52u
meas tran divmax max v(div) from=1.02u to=1.52u
let iddua = idd*1e6
let ipinua = ipin*1e6
let divrisens = divrise*1e9
echo "sleep_point pre_vpp $&apre div_rise_ns $&divrisens win_vpp $&awin idd_ua $&iddua iref_ua $&ipinua div_max_v $&divmax window_from_ns 1020 window_to_ns 1520 edge_ns 20"
.endc
.end
