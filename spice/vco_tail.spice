* VCO tail mirror and enable switch
.subckt vco_tail IREF EN CS VDD VSS

* mirror 1:30 from the reference diode
xdiode IREF IREF VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 3.1 uA/um, gm/ID 9.3 at L 0.5 (pmos_tt), |Vgs| 0.55 V
xtail TAIL IREF VDD VDD sg13_lv_pmos w=480u l=0.5u ng=60 as=93.6p ad=91.2p ps=519.4u pd=502.8u ; 30 diode units at 3.1 uA/um (pmos_tt), 1.36 mA left at 0.2 V Vds

* enable switch, on when EN is high
xswitch CS ENB TAIL VDD sg13_lv_pmos w=200u l=0.13u ng=40 as=39.5p ad=38p ps=225.8u pd=215.2u ; 169 uA/um at |Vgs| 1.2 V and L 0.13 (pmos_tt), about 13 ohm on

* enable inverter
xinvp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Wp/Wn 2/1 (delay_tt), switch gate edge under 1 ns
xinvn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)

* wiring
xwiretail TAIL VSS cparasitic c=20f ; mirror to switch strap, 40 um
xwirecs CS VSS cparasitic c=20f ; switch to pair strap, 40 um
.ends vco_tail
