* VCO tail mirror, enable and low-current switches, and PMOS gate bias
.subckt vco_tail IREF EN LP CS VBP VDD VSS

* mirror 1:30 from the reference diode, in 20 units that always run and 10 that low current cuts
xdiode IREF IREF VDD VDD sg13_lv_pmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; 1.56 uA/um, gm/ID 12.5 at L 0.5 (pmos_tt), |Vgs| 0.48 V, one 32 um finger
xtaila TAIL IREF VDD VDD sg13_lv_pmos w=640u l=0.5u ng=20 as=217.6p ad=217.6p ps=1293.6u pd=1293.6u ; 20 diode units at 1.56 uA/um (pmos_tt), 1.0 mA, twice the first cut's width so the tail holds at 0.2 V, 32 um fingers
xtailb TAILB IREF VDD VDD sg13_lv_pmos w=320u l=0.5u ng=10 as=108.8p ad=108.8p ps=646.8u pd=646.8u ; the other 10 units, 0.5 mA; gate on the diode in both modes, so LP never moves the diode node (review finding 18)

* low-current switch at the drains of the 10 units, off when LP is high
xlpsw TAIL LPG TAILB VDD sg13_lv_pmos w=160u l=0.13u ng=4 as=30.4p ad=42.4p ps=161.52u pd=242.12u ; 40 um fingers as the enable switch, a third of its width for a third of its current, so both drop alike
xlpip LPB LP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pin buffer, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xlpin LPB LP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xlpdp LPG LPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives the 0.2 pF switch gate in about 0.2 ns, as the enable inverter
xlpdn LPG LPB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Wn 2, FO1 delay 38 ps (delay_slow)

* enable switch, on when EN is high
xswitch CS ENB TAIL VDD sg13_lv_pmos w=400u l=0.13u ng=10 as=88p ad=88p ps=484.4u pd=484.4u ; 40 um fingers, |Vgs| is only V(TAIL), about 0.9 V at slow (pmos_slow)

* enable inverter
xinvp ENB EN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; Wp/Wn 2/1 (delay_tt), 0.5 pF switch gate in about 0.3 ns
xinvn ENB EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; Wn 2, FO1 delay 38 ps (delay_slow)

* VBP: replica one |Vgs(P)| below VDD, then a drop and a divider to VSS
xcopy NB IREF VDD VDD sg13_lv_pmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; one diode unit, 50 uA, so that VBP settles within the band run
xnb NB NB NBS VSS sg13_lv_nmos w=50u l=1u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u ; 1 uA/um, gm/ID 18 at L 1.0 (nmos_tt)
xnbsw NBS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sleep switch at the diode's source, full Vgs, about 3 mV at 50 uA; asleep the copy holds NB at VDD with no current
xsink VBP NB SKS VSS sg13_lv_nmos w=50u l=1u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u ; matches xnb, gm/ID 22 at slow keeps it saturated at 0.16 V
xsinksw SKS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matches xnbsw, so that the sink still copies 1:1
xrepsw RS ENB VDD VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; sleep switch above the replica, 10 um fingers, about 10 mV at 140 uA at slow; asleep VBP rests at VSS through the divider
xreplica REP REP RS VDD sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u ; two pair fingers at 10 uA/um, the pair's density (pmos_tt)
xrdrop REP VBP VSS rppd w=0.5u l=5.5u b=0 ; 2.9 kohm, about 0.31 V at tt
xrslope VBP VSS VSS rppd w=0.5u l=8.3u b=0 ; 4.3 kohm to VSS, so that VBP moves about 0.46 V per volt of VDD at tt and the pair's headroom and swing follow the supply less
xcvbp VBP VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF, holds VBP against the gate kick at the enable edge
.ends vco_tail
