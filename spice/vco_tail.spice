* VCO tail mirror, enable switch and PMOS gate bias
.subckt vco_tail IREF EN CS VBP VDD VSS

* mirror 1:30 from the reference diode
xdiode IREF IREF VDD VDD sg13_lv_pmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 1.56 uA/um, gm/ID 12.5 at L 0.5 (pmos_tt), |Vgs| 0.48 V, one 32 um finger
xtail TAIL IREF VDD VDD sg13_lv_pmos w=960u l=0.5u ng=30 as=326.4p ad=326.4p ps=1940.4u pd=1940.4u ; 30 diode units at 1.56 uA/um (pmos_tt), twice the first cut's width so 1.5 mA holds at 0.2 V, 32 um fingers

* enable switch, on when EN is high
xswitch CS ENB TAIL VDD sg13_lv_pmos w=400u l=0.13u ng=10 as=88p ad=88p ps=484.4u pd=484.4u ; 40 um fingers, |Vgs| is only V(TAIL), about 0.9 V at slow (pmos_slow)

* enable inverter
xinvp ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; Wp/Wn 2/1 (delay_tt), 0.5 pF switch gate in about 0.3 ns
xinvn ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Wn 2, FO1 delay 38 ps (delay_slow)

* VBP: replica one |Vgs(P)| below VDD, then a drop and a divider to VSS
xcopy NB IREF VDD VDD sg13_lv_pmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; one diode unit, 50 uA, so that VBP settles within the band run
xnb NB NB VSS VSS sg13_lv_nmos w=50u l=1u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u ; 1 uA/um, gm/ID 18 at L 1.0 (nmos_tt)
xsink VBP NB VSS VSS sg13_lv_nmos w=50u l=1u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u ; matches xnb, gm/ID 22 at slow keeps it saturated at 0.16 V
xreplica REP REP VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; two pair fingers at 10 uA/um, the pair's density (pmos_tt)
xrdrop REP VBP VSS rppd w=0.5u l=5.5u b=0 ; 2.9 kohm, about 0.31 V at tt
xrslope VBP VSS VSS rppd w=0.5u l=8.3u b=0 ; 4.3 kohm to VSS, so that VBP moves about 0.46 V per volt of VDD at tt and the pair's headroom and swing follow the supply less
xcvbp VBP VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF, holds VBP against the gate kick at the enable edge
.ends vco_tail
