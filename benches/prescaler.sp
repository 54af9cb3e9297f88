VCO prescaler division at 3.1 GHz, clocked through a buffer from a 50 ohm differential source
.param fin=3.1g vppd=0.8

* The drive is 0.8 Vpp, under the smallest swing that the tank gives at any corner and mode
* (0.85 Vpp at slow across the LP edges). At the swing row's 0.6 Vpp the buffers' chain at
* slow stops above about 2.8 GHz, which the own row prescaler_floor holds at 2.7 GHz.

* Shunt every node with 1 Tohm, because the prescaler's dynamic nodes float at DC
.option rshunt=1e12

* The schematic buffers and dummy load; the prescaler comes from the run's cells
.include ../spice/vco_buffer.spice
.include ../spice/vco_load.spice

* supply
vsup vdd 0 {vdd}

* enable held high through source resistance
ven ens 0 {vdd}
ren ens en 1k

* differential drive through 50 ohm, common mode at half the supply
vsp sp 0 sin({vdd/2} {vppd/4} {fin} 0 0 0)
vsn sn 0 sin({vdd/2} {vppd/4} {fin} 0 0 180)
rsp sp vp 50
rsn sn vn 50

* buffers, prescaler and the dummy load
xbufp vp fbp fbp clk en vdd 0 vco_buffer
xbufn vn fbn fbn clkd en vdd 0 vco_buffer
xpre clk div en vdd 0 vco_prescaler
xload clkd vdd 0 vco_load

* Top-level wires, estimated until the macro's extraction measures them: each buffer
* output its 25 um to the next clocked gates (about 3 fF), DIV its 200 um to the counter
* (about 20 fF), and the DIV pin load
cwireclk clk 0 3f
cwireclkd clkd 0 3f
cwirediv div 0 20f
cdiv div 0 10f

.control
set num_threads=1
save div clk clkd

* Run 20 ns of start-up, by which the buffers' clock has settled at slow, then 160 input
* periods, so that the 9 edges measured are there for any ratio up to 17
let f_in = @vsp[sin][2]
let tstop = 20n + 160 / f_in
tran 10p $&tstop 0 10p

* seed every measure so that a failed one is caught
let half = @vsup[dc] / 2
let first = -1
let last = -1
let clkpp = -1
let clkdpp = -1
meas tran first when v(div)=$&half rise=1 from=20n
meas tran last when v(div)=$&half rise=9 from=20n
meas tran clkpp pp v(clk) from=20n to=$&tstop
meas tran clkdpp pp v(clkd) from=20n to=$&tstop

* a run cut short or a divider that stops leaves too few edges
let tend = time[length(time) - 1]
if tend < 0.9999 * tstop
  echo "prescaler: run ended at $&tend s"
  quit 1
end
if first < 0 | last < 0
  echo "prescaler: DIV has fewer than 9 rising edges after 20 ns"
  quit 1
end

if clkpp < 0 | clkdpp < 0
  echo "prescaler: no buffer output swing"
  quit 1
end

* input frequency over DIV frequency from the mean of 8 DIV periods
let period = (last - first) / 8
let ratio = period * f_in
let period_ns = period * 1e9
echo "prescaler_point fin_hz $&f_in div_period_ns $&period_ns"
echo "div_ratio = $&ratio"

* the smaller buffer output swing, for the wiring comparison
let clk_vpp = clkpp
if clkdpp < clkpp
  let clk_vpp = clkdpp
end
echo "clk_vpp = $&clk_vpp"
.endc
.end
