VCO counting run: whole circuit on transistors with the counter RTL in Icarus
.include ../spice/vco_top.spice
.param lp=0

* supply and reference
* The supply comes through 0.1 ohm (0.25 mV at 2.5 mA). From an ideal source, the run
* with the drawn periphery stopped at the reset edge's first breakpoint (1 ns) with
* "timestep too small" on the supply branch.
vdd vdds 0 {vdd}
rvdd vdds vdd 0.1
iref iref 0 50u
rirefout iref 0 1meg

* enable at 5 ns, highest-frequency setting, test mode on
ven ens 0 pwl(0 0 5n 0 5.2n {vdd})
ren ens en 1k
vc0 c0s 0 0
rc0 c0s code0 1k
vc1 c1s 0 0
rc1 c1s code1 1k
vc2 c2s 0 0
rc2 c2s code2 1k
vc3 c3s 0 0
rc3 c3s code3 1k
vtune vts 0 {vdd}
rtune vts vtune 1k
vtm tms 0 pwl(0 0 5n 0 5.2n {vdd})
rtm tms tm 1k
* low current when lp = 1
vlp lps 0 {lp*vdd}
rlp lps lp 1k

* circuit, inductor and tester loads
xtop vp vn en lp iref code0 code1 code2 code3 vtune div tm det dref vdd 0 vco_top
xl vp vn 0 tank_inductor
cdet det 0 10p
cdref dref 0 10p
cdiv div 0 10f

* tank thermal noise
* The density is the .noise figure of the disabled tank at tt in the startup bench
* (3.5e-23 A2/Hz, 4kT over about 470 ohm). Held for 50 ps, the band is 10 GHz and sigma
* is 0.59 uA. The deck carries d_cosim, so it takes the density from that bench. A current source with trrandom
* gives a wrong rms in ngspice, so a unit Gaussian voltage drives a transconductance.
* The run reads the transconductance's own current, and vsigma carries the sized level
* to the check.
.param noise_step=50p
.param noise_density=3.5e-23
.param noise_sigma={sqrt(noise_density/(2*noise_step))}
* Its steps start 5 ps off the grid of the EN edge, as in the top bench.
vnoise unit 0 dc 0 trrandom(2 {noise_step} 5p 1 0)
gnoise vp vn unit 0 {noise_sigma}
vsigma sigma 0 {noise_sigma}

* reference clock, 40 MHz with rising edges at 12.5 ns + k x 25 ns
vclk clks 0 pulse(0 {vdd} 12.4n 0.2n 0.2n 12.3n 25n)
rclk clks clk_ref 50
cclk clk_ref 0 10f

* RST_N falls at 1 ns so that Icarus sees an edge, and is released at 10 ns
vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 10n 0 10.2n {vdd})
rrst rsts rst_n 1k
crst rst_n 0 10f

* one START pulse at 60 ns, WIN = 3
vstart starts 0 pwl(0 0 60n 0 60.2n {vdd} 85n {vdd} 85.2n 0)
rstart starts start 1k
cstart start 0 10f
vwinhi winhis 0 0
rwin3 winhis win3 1k
rwin2 winhis win2 1k
vwinlo winlos 0 {vdd}
rwin1 winlos win1 1k
rwin0 winlos win0 1k
cwin3 win3 0 10f
cwin2 win2 0 10f
cwin1 win1 0 10f
cwin0 win0 0 10f

* Gear integration, because trapezoidal steps stopped the run on the extracted core
* with "timestep too small" on the supply branch while the counter was counting.
.option method=gear

* counter in Icarus, all bridge and model delays 10 ps
* The input thresholds are equal so that no edge passes through x, which Verilog takes as a second edge.
* Ports follow the RTL's declaration order, each bus MSB first.
ain [clk_ref rst_n start win3 win2 win1 win0 div] [dclk drst dstart dwin3 dwin2 dwin1 dwin0 ddiv] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acount [dclk drst dstart dwin3 dwin2 dwin1 dwin0 ddiv]
+ [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 ddone dovf] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vco_counter.vvp"] delay=10p
aout [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 ddone dovf]
+ [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 done ovf] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.control
set num_threads=1
save vp vn vdd @gnoise[i] sigma clk_ref start done ovf q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* Keep trtol at ngspice's default of 7. XSPICE lowers it to 1 when the deck has A devices,
* which costs the analog part about 1.5 times the time points.
set xtrtol=7
tran 10p 445n

* levels
let supply = mean(v(vdd))
let half = supply / 2
let vd = v(vp) - v(vn)
let good = 1

* noise drive over its sized level, judged by the post
meas tran driverms rms @gnoise[i] from=1n to=445n
let noiserms = driverms/v(sigma)[0]

* window from the reference clock
* The gate opens on the fifth CLK_REF rising edge after START rises and stays open for 8 periods.
let tstart = -1
let topen = -1
let tclose = -1
meas tran tstart when v(start)=$&half rise=1
meas tran topen when v(clk_ref)=$&half rise=5 td=$&tstart
meas tran tclose when v(clk_ref)=$&half rise=13 td=$&tstart
if tstart lt 0 or topen lt 0 or tclose lt 0
  echo "count bench: the reference window was not found"
  let good = 0
end

* oscillator frequency over the window from rising zero crossings of VP - VN
let tfirst = -1
let ttenth = -1
let tlast = -1
meas tran tfirst when vd=0 rise=1 td=$&topen
meas tran ttenth when vd=0 rise=11 td=$&topen
if tfirst lt 0 or ttenth lt 0
  echo "count bench: no oscillation in the window"
  let good = 0
  let ttenth = tfirst + 1
end
let cycles = floor((tclose - tfirst) * 10 / (ttenth - tfirst))
if good eq 1 and cycles lt 20
  echo "count bench: too few oscillator cycles in the window"
  let good = 0
end
if good eq 0
  let cycles = 2
end
meas tran tlast when vd=0 rise=$&cycles td=$&topen
if tlast lt 0 or tlast gt tclose
  echo "count bench: the last zero crossing of the window was not found"
  let good = 0
end
let fosc = (cycles - 1) / (tlast - tfirst)

* settled amplitude over the last 100 ns of the window, and its 90% point before the window
let tsettle = tclose - 100n
let swing = -1
meas tran swing pp vd from=$&tsettle to=$&tclose
let threshold = 0.45 * swing
let t90 = -1
meas tran t90 when vd=$&threshold rise=1
if swing lt 0.3
  echo "count bench: the oscillator is not running"
  let good = 0
end
if t90 lt 0 or t90 ge topen
  echo "count bench: the amplitude had not reached 90% of its settled value when the window opened"
  let good = 0
end

* DONE after the window, then COUNT and OVERFLOW
let tdone = -1
meas tran tdone when v(done)=$&half rise=1
if tdone lt tclose
  echo "count bench: DONE never rose after the window"
  let good = 0
end
let last = length(time) - 1
let count = 0
let weight = 1
let unknown = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(q$bit)[last]
  let unknown = unknown + (level gt 0.25 * supply and level lt 0.75 * supply)
  let count = count + weight * (level ge 0.75 * supply)
  let weight = 2 * weight
end
let level = v(ovf)[last]
if unknown gt 0 or level gt 0.25 * supply
  echo "count bench: COUNT has unknown bits or OVERFLOW is not low"
  let good = 0
end

* figures
if good eq 1
  let fghz = fosc / 1e9
  let expected = fosc * 200n / 16
  let err = abs(count - expected)
  echo "count_point noise_rms $&noiserms count $&count f_ghz $&fghz error_counts $&err"
else
  echo "count bench: failed, no figure printed"
end
.endc
.end
