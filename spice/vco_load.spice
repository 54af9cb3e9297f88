* Buffer dummy load
.subckt vco_load IN VDD VSS

* Repeat the prescaler's clocked gates with drain and source on their rail, so the node
* sees the same gate area without toggling or drawing DC current.
xmp2 VDD IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp2 of vco_tspc_div2
xmp4 VDD IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmp4 of vco_tspc_div2
xmn6 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmn6 of vco_tspc_div2
xmn8 VSS IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as xmn8 of vco_tspc_div2
.ends vco_load
