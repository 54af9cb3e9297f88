* VCO switched capacitor bank
* Written by tools/gen_bank.py; edit the generator, not this file.
.include vco_bank_unit.spice
.subckt vco_bank VP VN CODE0 CODE1 CODE2 CODE3 VRAIL VDD VSS

* bit 0 drivers
xin0p CODEB0 CODE0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; code inverter, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xin0n CODEB0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xid0p BIT0 CODEB0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch gate driver, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xid0n BIT0 CODEB0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xib0p BITB0 CODE0 VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; terminal bias from the VSS-referenced rail, so that the off junctions do not follow VDD; well on VDD with the other drivers
xib0n BITB0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)

* bit 1 drivers
xin1p CODEB1 CODE1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; code inverter, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xin1n CODEB1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xid1p BIT1 CODEB1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch gate driver, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xid1n BIT1 CODEB1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xib1p BITB1 CODE1 VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; terminal bias from the VSS-referenced rail, so that the off junctions do not follow VDD; well on VDD with the other drivers
xib1n BITB1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)

* bit 2 drivers
xin2p CODEB2 CODE2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; code inverter, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xin2n CODEB2 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xid2p BIT2 CODEB2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch gate driver, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xid2n BIT2 CODEB2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xib2p BITB2 CODE2 VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; terminal bias from the VSS-referenced rail, so that the off junctions do not follow VDD; well on VDD with the other drivers
xib2n BITB2 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)

* bit 3 drivers
xin3p CODEB3 CODE3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; code inverter, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xin3n CODEB3 CODE3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xid3p BIT3 CODEB3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; switch gate driver, Wp/Wn 2/1 keeps rise and fall within 12% at FO1 (delay_tt)
xid3n BIT3 CODEB3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)
xib3p BITB3 CODE3 VRAIL VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; terminal bias from the VSS-referenced rail, so that the off junctions do not follow VDD; well on VDD with the other drivers
xib3n BITB3 CODE3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Wn 1, 26 ps fall at FO1 (delay_tt)

* bit 0, 1 unit
xu0_0 VP VN BIT0 BITB0 VSS vco_bank_unit

* bit 1, 2 units
xu1_0 VP VN BIT1 BITB1 VSS vco_bank_unit
xu1_1 VP VN BIT1 BITB1 VSS vco_bank_unit

* bit 2, 4 units
xu2_0 VP VN BIT2 BITB2 VSS vco_bank_unit
xu2_1 VP VN BIT2 BITB2 VSS vco_bank_unit
xu2_2 VP VN BIT2 BITB2 VSS vco_bank_unit
xu2_3 VP VN BIT2 BITB2 VSS vco_bank_unit

* bit 3, 8 units
xu3_0 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_1 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_2 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_3 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_4 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_5 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_6 VP VN BIT3 BITB3 VSS vco_bank_unit
xu3_7 VP VN BIT3 BITB3 VSS vco_bank_unit

.ends vco_bank
