* VCO cross-coupled pair
.subckt vco_pair VP VN CS VBP VSS

* PMOS pair, gates coupled from the opposite tank node, wells on the common source
xp1 VP GP1 CS CS sg13_lv_pmos w=80u l=0.13u ng=8 as=27.2p ad=15.2p ps=165.44u pd=83.04u ; 0.75 mA, 9.4 uA/um, gm/ID 10.4 at L 0.13 (pmos_tt), |Vgs| 0.67 V at slow, 10 um fingers
xp2 VN GP2 CS CS sg13_lv_pmos w=80u l=0.13u ng=8 as=27.2p ad=15.2p ps=165.44u pd=83.04u ; matches xp1

* gate coupling, bottom plates on the tank
xcc1 GP1 VN cap_cmim w=21.6u l=21.6u ; 0.70 pF against about 0.17 pF of gate passes 0.8 of the swing
xcc2 GP2 VP cap_cmim w=21.6u l=21.6u ; matches xcc1

* gate bias from VBP
xrg1 GP1 VBP VSS rppd w=0.5u l=23u b=0 ; 12 kohm, 36 times the tank's 330 ohm, 8.4 ns with xcc1
xrg2 GP2 VBP VSS rppd w=0.5u l=23u b=0 ; matches xrg1

* NMOS pair, cross-coupled at DC, sets the tank common mode
xn1 VP VN VSS VSS sg13_lv_nmos w=40u l=0.3u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u ; 0.75 mA, 18.75 uA/um, gm/ID 9.0 at L 0.3 (nmos_tt), Vgs 0.58 V at slow against 0.67 V at L 0.13, 10 um fingers
xn2 VN VP VSS VSS sg13_lv_nmos w=40u l=0.3u ng=4 as=13.6p ad=7.6p ps=82.72u pd=41.52u ; matches xn1
.ends vco_pair
