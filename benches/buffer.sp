Buffer self-bias loop gain and start-up

* Shunt every node with 1 Tohm. The prescaler's dynamic nodes float at DC, and at -40 C the
* operating point has no solution without it. The shunt moves no bias by more than 1 pA.
.option rshunt=1e12

* The prescaler that the buffer clocks, for a configuration that does not list it; the
* sign-off drops this copy where the prescaler is listed. Each output carries an estimated
* 25 um wire to the prescaler's clock, about 3 fF.
.include ../spice/vco_prescaler.spice

* Tank node seen by each buffer: 300 ohm and 1.5 pF around the common mode
vsup vdd 0 {vdd}
vtank tank 0 {vdd/2}
rtank tank in 300
ctank in 0 1.5p

* Loop broken at the first inverter's gate. vinj and iinj are the voltage and current
* injections of Middlebrook's double-injection method, and vinj keeps the DC loop closed.
* EN tied to the supply on both copies, so that the buffer and prescaler run
xbuf0 in fb gate out vdd vdd 0 vco_buffer
vinj gate fb dc 0 ac 0
iinj 0 gate dc 0 ac 0
xpre out div vdd vdd 0 vco_prescaler
cwireout out 0 3f

* Start-up copy on a supply that ramps from 0 to vdd between 10 and 12 ns
vramp vddr 0 pwl(0 0 10n 0 12n {vdd})
vtankr tankr 0 pwl(0 0 10n 0 12n {vdd/2})
rtankr tankr inr 300
ctankr inr 0 1.5p
xbuf inr fbr fbr outr vddr vddr 0 vco_buffer
xprer outr divr vddr vddr 0 vco_prescaler
cwireoutr outr 0 3f

.control
set num_threads=1
save fb gate vinj#branch vddr fbr

* voltage injection, then current injection
alter vinj acmag=1
ac dec 50 1k 100g
set voltage_run = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1k 100g

* Combine the two runs as T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -{$voltage_run}.v(fb) / {$voltage_run}.v(gate)
let ti = i(vinj) / (1 - i(vinj))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = cph(loop) * 180 / pi

* Check that the loop has gain and no sign error at low frequency
let gain_low = loop_mag[0]
let phase_low = loop_deg[0]
if gain_low < 2
  echo "buffer: loop gain $&gain_low at 1 kHz, no crossover to measure"
  quit 1
end
if abs(phase_low) > 20
  echo "buffer: loop phase $&phase_low deg at 1 kHz, expected near 0"
  quit 1
end

let f_unity = -1
meas ac f_unity when loop_mag=1 fall=1
if f_unity < 0
  echo "buffer: loop gain never falls through 1"
  quit 1
end
let phase_unity = 1000
meas ac phase_unity find loop_deg at=f_unity
if phase_unity > 999
  echo "buffer: no loop phase at the crossover"
  quit 1
end

* A second crossing would leave the margin meaningless
let beyond = vecmax(loop_mag * (real(frequency) gt 2 * f_unity))
if beyond > 1
  echo "buffer: loop gain rises above 1 again past the crossover"
  quit 1
end
let pm = 180 + phase_unity
let unity_mhz = f_unity / 1e6
set pm_text = "$&pm"
set unity_text = "$&unity_mhz"

* supply ramp
tran 50p 200n
let supply_end = v(vddr)[length(time) - 1]
let supply_90 = 0.9 * supply_end
let t_supply = -1
meas tran t_supply when v(vddr)=$&supply_90 rise=1
if t_supply < 0
  echo "buffer: supply never reached 90%"
  quit 1
end
let bias_end = v(fbr)[length(time) - 1]
let bias_150 = -1
meas tran bias_150 find v(fbr) at=150n
if bias_150 < 0
  echo "buffer: no bias value at 150 ns"
  quit 1
end

* The bias must have settled and sit between the rails
if abs(bias_end - bias_150) > 2m
  echo "buffer: bias still moving at the end of the run"
  quit 1
end
if bias_end < 0.3 * supply_end
  echo "buffer: bias $&bias_end V is too low"
  quit 1
end
if bias_end > 0.7 * supply_end
  echo "buffer: bias $&bias_end V is too high"
  quit 1
end

* Last time the inverter input is more than 10 mV from its final value
let outside = abs(v(fbr) - bias_end) gt 10m
let t_last = vecmax(time * outside)
let startup = (t_last - t_supply) * 1e9

echo "loop_pm_deg = $pm_text"
echo "startup_ns = $&startup"
echo "loop_unity_mhz = $unity_text"
.endc
.end
