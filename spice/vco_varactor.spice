* VCO MOS varactor, two sections with VSS-referenced gate biases
.subckt vco_varactor VP VN VTUNE IREF VBB EN VDD VSS

* low bias from an IREF copy into a diode
xcopya VBA IREF VDD VDD sg13_lv_pmos w=32u l=0.5u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u ; one tail unit, 50 uA; VBA moves 0.02 V per volt of VDD, where a 13 kohm feed from VDD gave 0.17
xdiodea VBA VBA VBAS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 12.5 uA/um at L 1, VBA 0.48 to 0.56 V from fast to slow
xswa VBAS EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; sleep switch at the diode's source, full Vgs, about 3 mV on VBA; asleep the copy holds VBA at VDD with no current
xcba VBA VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF

* high bias from an IREF copy into a long diode
xcopyb VBB IREF VDD VDD sg13_lv_pmos w=128u l=1u ng=4 as=33.92p ad=24.32p ps=194.12u pd=129.52u ; 32 um fingers at L 1, 130 to 140 uA from slow to fast; only about 0.1 V is left across it at slow, so VBB follows VDD there
xdiodeb VBB VBB VBBS VSS sg13_lv_nmos w=2.4u l=2u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u ; about 54 uA/um at L 2, VBB 0.94 to 1.00 V at slow, 1.03 to 1.07 at tt, 1.10 to 1.15 at fast, so that the upper knee rises with the supply range
xswb VBBS EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; sleep switch at the diode's source, two 10 um fingers, about 3 mV at 140 uA; asleep VBB rests at VDD
xcbb VBB VSS cap_cmim w=18.2u l=18.2u ; 0.5 pF

* section A, the lower knee, set by VBA
xcpa VP GPA cap_cmim w=16.3u l=16.3u ; 0.4 pF, about 3x the section maximum
xcna VN GNA cap_cmim w=16.3u l=16.3u ; matches xcpa
xvpa VTUNE GPA VTUNE VSS sg13_lv_nmos w=25u l=0.5u ng=4 as=6.625p ad=4.75p ps=39.62u pd=26.52u ; half of the first varactor, 0.16 to 0.04 pF, in four fingers so that the tank current reaches each gate through short poly
xvna VTUNE GNA VTUNE VSS sg13_lv_nmos w=25u l=0.5u ng=4 as=6.625p ad=4.75p ps=39.62u pd=26.52u ; matches xvpa
xrpa1 GPA FPA1 VSS rppd w=0.5u l=11.5u b=0 ; feed of 18 kohm in three 6 kohm segments: 2R/k^2 of about 44 kohm a section through the coupling MIM, 22 kohm for both, 45 times the inductor's 483 ohm; 13 nV/rtHz common to the two gates at 85 C
xrpa2 FPA1 FPA2 VSS rppd w=0.5u l=11.5u b=0 ; second segment, folded back
xrpa3 FPA2 VBA VSS rppd w=0.5u l=11.5u b=0 ; third segment, to the bias
xrna1 GNA FNA1 VSS rppd w=0.5u l=11.5u b=0 ; matches xrpa1
xrna2 FNA1 FNA2 VSS rppd w=0.5u l=11.5u b=0 ; matches xrpa2
xrna3 FNA2 VBA VSS rppd w=0.5u l=11.5u b=0 ; matches xrpa3

* section B, the upper knee, set by VBB
xcpb VP GPB cap_cmim w=16.3u l=16.3u ; as xcpa
xcnb VN GNB cap_cmim w=16.3u l=16.3u ; matches xcpb
xvpb VTUNE GPB VTUNE VSS sg13_lv_nmos w=25u l=0.5u ng=4 as=6.625p ad=4.75p ps=39.62u pd=26.52u ; as xvpa
xvnb VTUNE GNB VTUNE VSS sg13_lv_nmos w=25u l=0.5u ng=4 as=6.625p ad=4.75p ps=39.62u pd=26.52u ; matches xvpb
xrpb1 GPB FPB1 VSS rppd w=0.5u l=11.5u b=0 ; as xrpa1
xrpb2 FPB1 FPB2 VSS rppd w=0.5u l=11.5u b=0 ; as xrpa2
xrpb3 FPB2 VBB VSS rppd w=0.5u l=11.5u b=0 ; as xrpa3
xrnb1 GNB FNB1 VSS rppd w=0.5u l=11.5u b=0 ; matches xrpb1
xrnb2 FNB1 FNB2 VSS rppd w=0.5u l=11.5u b=0 ; matches xrpb2
xrnb3 FNB2 VBB VSS rppd w=0.5u l=11.5u b=0 ; matches xrpb3
.ends vco_varactor
