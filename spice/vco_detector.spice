* VCO peak detector with replica
.subckt vco_detector VP VN EN TM DET DREF VDD VSS

* input coupling, bottom plates on the tank side
xccp GP VP cap_cmim w=28u l=28u ; 1.18 pF, about 25 times the gate, so the gate gets 0.96 of the swing
xccn GN VN cap_cmim w=28u l=28u ; matches xccp

* gate bias at 2/3 VDD
xrdt VT VB VSS rhigh w=0.5u l=25u b=0 ; divider unit, about 75 kohm
xdvsw VT ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sleep switch above the divider, about 1 kohm at full Vgs (pmos_tt), 5 mV at 5 uA moves VB 3 mV lower, for followers and replica alike
xrdb1 VB DIV VSS rhigh w=0.5u l=25u b=0 ; divider unit
xrdb2 DIV DVS VSS rhigh w=0.5u l=25u b=0 ; divider unit, 5 uA in the divider
xdbsw DVS EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sleep switch below the divider, under 1 mV at 5 uA (nmos_tt), so that the keeper alone holds VB asleep
xcvb VB VSS cap_cmim w=10u l=10u ; 150 fF, holds VB against gate kickback

* keeper that holds VB and the gates charged asleep
xrkt VDD VB VSS rhigh w=0.5u l=450u b=0 ; about 1.35 Mohm, 0.3 uA at tt; without it VB and the gates fall to VSS asleep and take about 1 us to return through the divider
xrkb1 VB KM VSS rhigh w=0.5u l=450u b=0 ; keeper unit, 2/3 VDD as the divider
xrkb2 KM VSS VSS rhigh w=0.5u l=450u b=0 ; keeper unit
xrbp GP VB VSS rhigh w=0.5u l=10u b=0 ; about 30 kohm, keeps the gate recovery near 35 ns
xrbn GN VB VSS rhigh w=0.5u l=10u b=0 ; matches xrbp

* detector followers on a shared hold node
xfhead VDDF ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; sleep switch above the three followers' drains, about 30 mV at 112 uA at tt, where the followers have 0.8 V to spare; asleep their gates stay at VB
xfp VDDF GP HOLD VSS sg13_lv_nmos w=48u l=0.13u ng=4 as=9.12p ad=16.32p ps=49.52u pd=98.72u ; gm/ID 24 at L 0.13 (nmos_tt), 37.5 uA, weak inversion for a sharp peak
xfn VDDF GN HOLD VSS sg13_lv_nmos w=48u l=0.13u ng=4 as=9.12p ad=16.32p ps=49.52u pd=98.72u ; matches xfp
xch HOLD VSS cap_cmim w=26u l=26u ; 1 pF, ripple about 6 mV pp at 0.9 Vpp
xsd HOLD NB VSS VSS sg13_lv_nmos w=50u l=1u ng=8 as=17p ad=17p ps=105.44u pd=105.44u ; 8 bias units, 75 uA, gm/ID 16 at L 1.0 (nmos_tt)

* replica follower, same gate network without signal
xccr GR VSS cap_cmim w=28u l=28u ; matches xccp
xrbr GR VB VSS rhigh w=0.5u l=10u b=0 ; matches xrbp
xfr VDDF GR REP VSS sg13_lv_nmos w=48u l=0.13u ng=4 as=9.12p ad=16.32p ps=49.52u pd=98.72u ; as xfp, at its current density (nmos_tt)
xchr REP VSS cap_cmim w=18.5u l=18.5u ; 0.5 pF, half of xch for half the current
xsr REP NB VSS VSS sg13_lv_nmos w=25u l=1u ng=4 as=8.5p ad=8.5p ps=52.72u pd=52.72u ; 4 bias units, 37.5 uA, gm/ID 16 at L 1.0 (nmos_tt)

* sink bias
xrref VDD NB VSS rhigh w=0.5u l=31u b=0 ; about 9 uA at 1.2 V
xnb NB NB NBS VSS sg13_lv_nmos w=6.25u l=1u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u ; bias unit, gm/ID 16 at L 1.0 (nmos_tt)
xnbsw NBS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sleep switch at the diode's source, full Vgs, 0.5 mV at 9 uA (1 mV at fast), 1% more sink current at gm/ID 16 (nmos_tt); asleep rref holds NB at VDD with no current, so that xsd and xsr hold HOLD and REP at VSS

* test-mode gates, driven by TM AND EN, so that DET and DREF are released asleep
xtip TMB TM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; NAND of TM and EN, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xtep TMB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xtip
xtin TMB TM TN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series pair at twice Wn 1, 26 ps fall at FO1 (delay_tt)
xten TN EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xtin
xtmp TME TMB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; TM AND EN for the NMOS gates, Wp/Wn 2/1 (delay_tt)
xtmn TME TMB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xtdn HOLD TME DET VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 383 uA/um at Vgs 1.2 V and L 0.13 (nmos_tt), about 1 kohm with xtdp into the 10 pF pin
xtdp HOLD TMB DET VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xtdn for 169 uA/um (pmos_tt), passes the high end of HOLD
xtrn REP TME DREF VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xtdn
xtrp REP TMB DREF VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matches xtdp

* local enable inverter
xenp ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; smallest pair, Wp/Wn 2/1 (delay_tt)
xenn ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the divider switch's 3 fF gate, FO1 delay 41 ps at Wn 0.5 (delay_slow)
.ends vco_detector
