* VCO MOS varactor
.subckt vco_varactor VP VN VTUNE VDD VSS

* coupling MIMs
xcp VP GP cap_cmim w=23u l=23u ; 0.8 pF, about 3x the varactor maximum
xcn VN GN cap_cmim w=23u l=23u ; matches xcp

* inversion-mode varactors, channel on VTUNE
xvp VTUNE GP VTUNE VSS sg13_lv_nmos w=50u l=0.5u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u ; cgg 5.0 fF/um inverted at L 0.5 (nmos_tt), 0.31 pF to 0.07 pF
xvn VTUNE GN VTUNE VSS sg13_lv_nmos w=50u l=0.5u ng=4 as=13.25p ad=9.5p ps=77.12u pd=51.52u ; matches xvp

* gate bias at 3/4 VDD, knee near VTUNE 0.45 V
xrtop VDD VB VSS rhigh w=0.5u l=12u b=0 ; divider top, 39 kohm
xrbot VB VSS VSS rhigh w=0.5u l=36u b=0 ; divider bottom, 117 kohm
xrgp VB GP VSS rhigh w=0.5u l=40u b=0 ; gate feed, 130 kohm keeps tank loading under 1%
xrgn VB GN VSS rhigh w=0.5u l=40u b=0 ; matches xrgp
.ends vco_varactor
