* VCO core
.include vco_pair.spice
.include vco_tail.spice
.include vco_bank.spice
.include vco_varactor.spice
.subckt vco_core VP VN EN IREF CODE0 CODE1 CODE2 CODE3 VTUNE VDD VSS

xtail IREF EN CS VDD VSS vco_tail
xpair VP VN CS VSS vco_pair
xbank VP VN CODE0 CODE1 CODE2 CODE3 VDD VSS vco_bank
xvar VP VN VTUNE VDD VSS vco_varactor

* fixed tank capacitance
xcfix VP VN cap_cmim w=22.8u l=22.8u ; 0.78 pF, tank tool asks 0.62 pF, trimmed by the band run to top out at 2.68 GHz

* wiring
xwirep VP VSS cparasitic c=20f ; tank rail to the pads, 80 um
xwiren VN VSS cparasitic c=20f ; tank rail to the pads, 80 um
.ends vco_core
