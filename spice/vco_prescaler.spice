* Divide-by-16 prescaler
.include vco_tspc_div2.spice

.subckt vco_prescaler CLK DIV VDD VSS

* ripple stages
xdiv1 CLK Q2 VDD VSS vco_tspc_div2
xdiv2 Q2 Q4 VDD VSS vco_tspc_div2
xdiv3 Q4 Q8 VDD VSS vco_tspc_div2
xdiv4 Q8 Q16 VDD VSS vco_tspc_div2

* output driver
xpo DIV Q16 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xno DIV Q16 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 25 fF is FO8, 107 ps at Wn 1 (delay_slow)

* wiring
xwirediv DIV VSS cparasitic c=20f ; counter input and output pin
.ends vco_prescaler
