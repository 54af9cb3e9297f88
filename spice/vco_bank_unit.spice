* VCO bank unit cell
.subckt vco_bank_unit VP VN BIT BITB VSS

* series MIMs around the switch
xcp VP A cap_cmim w=7u l=7u ; 74 fF, 37 fF differential when on
xcn VN B cap_cmim w=7u l=7u ; matches xcp

* switch
xsw A BIT B VSS sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 383 uA/um at Vgs 1.2 V and L 0.13 (nmos_tt), 41 ohm on, unit Q 40 at 2.44 GHz

* terminal bias, to VSS when on and to VDD when off
xra A BITB VSS rhigh w=0.5u l=40u b=0 ; 130 kohm, loads the tank under 1%
xrb B BITB VSS rhigh w=0.5u l=40u b=0 ; matches xra
.ends vco_bank_unit
