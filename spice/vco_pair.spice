* VCO cross-coupled pair
.subckt vco_pair VP VN CS VSS

* PMOS pair, wells on the common source
xp1 VP VN CS CS sg13_lv_pmos w=80u l=0.13u ng=32 as=15.9p ad=15.2p ps=97.76u pd=92.16u ; 0.7 mA at start-up, 8.9 uA/um, gm/ID 10.6 at L 0.13 (pmos_tt)
xp2 VN VP CS CS sg13_lv_pmos w=80u l=0.13u ng=32 as=15.9p ad=15.2p ps=97.76u pd=92.16u ; matches xp1

* NMOS pair
xn1 VP VN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; 0.7 mA at start-up, 18 uA/um, gm/ID 10.7 at L 0.13 (nmos_tt), loop gain near 3
xn2 VN VP VSS VSS sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u ; matches xn1

* wiring
xwirep VP VSS cparasitic c=10f ; cross-coupling, 25 um
xwiren VN VSS cparasitic c=10f ; cross-coupling, 25 um
.ends vco_pair
