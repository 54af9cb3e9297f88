* VCO macro top level
.include vco_core.spice
.include vco_buffer.spice
.include vco_load.spice
.include vco_prescaler.spice
.include vco_detector.spice
.subckt vco_top VP VN EN LP IREF CODE0 CODE1 CODE2 CODE3 VTUNE DIV TM DET DREF VDD VSS

xcore VP VN EN LP IREF CODE0 CODE1 CODE2 CODE3 VTUNE VDD VSS vco_core

* matched buffers, one clocks the prescaler
xbufp VP CLK EN VDD VSS vco_buffer
xbufn VN CLKDUMMY EN VDD VSS vco_buffer
xprescaler CLK DIV EN VDD VSS vco_prescaler
xdummy CLKDUMMY VDD VSS vco_load

* amplitude detector
xdetector VP VN EN TM DET DREF VDD VSS vco_detector
.ends vco_top
