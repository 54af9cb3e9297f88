* Tank buffer
* FB and GATE are separate pins, and every instance joins them, so that the loop-gain
* testbench can break the self-bias loop at the inverter gate of the drawn buffer.
.subckt vco_buffer IN FB GATE OUT EN VDD VSS

* coupling and self-bias
xcc FB IN cap_cmim w=12.9u l=12.9u ; 0.25 pF against about 30 fF of gate passes 0.9 of the tank swing
xrf B FB VSS rhigh w=0.5u l=40u b=0 ; about 120 kohm, self-bias pole near 5 MHz, well under the output pole

* self-biased inverter, trip near VDD/2
xp1 B GATE PS VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xn1, 1.08 vs 2.26 uA/um at 0.54 V (pmos_slow, nmos_slow)
xn1 B GATE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 22 uA/um at 0.6 V (nmos_tt), 90 uA, gm/ID 22 at 0.54 V (nmos_slow)
xhead PS ENB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; sleep header, twice xp1 at full Vgs (pmos_tt), 11 mV at tt and 27 mV at fast, trip point 7 mV lower at tt; off asleep, so that FB at VSS leaves no current in xp1 and rf

* gain stages, each half the width of the one before so that the slow corner keeps some gain
xp2 C B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; ratio as xp1
xn2 C B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half of xn1, FO1 delay 38 ps at Wn 2 (delay_slow)
xp3 D C VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ratio as xp1
xn3 D C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half of xn2, FO1 delay 39 ps at Wn 1 (delay_slow)
xp4 E D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; ratio as xp1
xn4 E D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest stage, FO2 delay 51 ps at Wn 0.5 (delay_slow)

* output driver
xp5 OUT E VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; ratio as xp1
xn5 OUT E VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the prescaler clock, FO2 delay 49 ps at Wn 1 (delay_slow)

* sleep: EN low holds FB at VSS; rf then holds B at VSS with xp1 off, and the chain rests with OUT low
xslfb FB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 2 kohm at full Vgs (nmos_tt), 0.6 ns on the 0.28 pF of FB; the wake-up step of the tank common mode finds FB at VSS, below its trip point
xenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; local enable inverter, smallest pair, Wp/Wn 2/1 (delay_tt)
xenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 25 fF of header gate in about 50 ps, FO1 delay 41 ps at Wn 0.5 (delay_slow)
.ends vco_buffer
