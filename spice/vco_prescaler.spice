* Divide-by-16 prescaler
.include vco_tspc_div2.spice

.subckt vco_prescaler CLK DIV EN VDD VSS

* ripple stages
xdiv1 CLK Q2 ENB VDD VSS vco_tspc_div2
xdiv2 Q2 Q4 ENB VDD VSS vco_tspc_div2
xdiv3 Q4 Q8 ENB VDD VSS vco_tspc_div2
xdiv4 Q8 Q16 ENB VDD VSS vco_tspc_div2

* output driver, a NOR of Q16 and ENB, so that DIV is low asleep
xpoe PO ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; series pair at twice the inverter's 2 um keeps its pull-up, Wp/Wn 2/1 within 12% at FO1 (delay_tt)
xpo DIV Q16 PO VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; as xpoe, nearer DIV for the switching input
xno DIV Q16 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 fF is FO8, 107 ps at Wn 1 (delay_slow)
xnoe DIV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds DIV low asleep only, smallest device

* local enable inverter
xenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; smallest pair, Wp/Wn 2/1 (delay_tt)
xenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 10 fF of gates (four stage holds and the NOR), FO2 delay 51 ps at Wn 0.5 (delay_slow)
.ends vco_prescaler
