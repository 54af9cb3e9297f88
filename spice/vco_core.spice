* VCO core
.include vco_pair.spice
.include vco_tail.spice
.include vco_bank.spice
.include vco_varactor.spice
.subckt vco_core VP VN EN LP IREF CODE0 CODE1 CODE2 CODE3 VTUNE VDD VSS

xtail IREF EN LP CS VBP VDD VSS vco_tail
xpair VP VN CS VBP VSS vco_pair
xbank VP VN CODE0 CODE1 CODE2 CODE3 VBB VDD VSS vco_bank
xvar VP VN VTUNE IREF VBB EN VDD VSS vco_varactor

* fixed tank capacitance
xcfix VP VN cap_cmim w=20.5u l=20.5u ; 0.63 pF, re-trimmed after the tank wiring was widened, so that the slow corner keeps its band top
.ends vco_core
