* TSPC divide-by-2
.subckt vco_tspc_div2 CLK OUT ENB VDD VSS

* input latch, transparent while CLK is low, D taken from OUT
xmp1 N1 OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 toggles to 4.56 GHz, 30 uA at 2.4 GHz (delay_slow)
xmp2 X CLK N1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 (delay_slow)
xmn3 X OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; scale 1 (delay_slow)

* precharged stage
xmp4 Y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 (delay_slow)
xmn5 Y X N2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 (delay_slow)
xmn6 N2 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 (delay_slow)

* output stage, drives OUT while CLK is high and holds it while CLK is low
xmp7 OUT Y VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; doubled, OUT also carries the next stage's clock (delay_slow)
xmn8 OUT CLK N3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 (delay_slow)
xmn9 N3 Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; scale 1 (delay_slow)

* sleep: with CLK held low, OUT at VSS leaves X high and Y precharged high, with no device in conflict
xmn10 OUT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; smallest device, holds OUT against leakage only, about 0.3 fF of drain and overlap on the next stage's clock (nmos_tt)
.ends vco_tspc_div2
