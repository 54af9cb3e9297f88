* VCO macro top level
.include vco_core.spice
.include vco_buffer.spice
.include vco_load.spice
.include vco_prescaler.spice
.include vco_detector.spice
.subckt vco_top VP VN EN LP IREF CODE0 CODE1 CODE2 CODE3 VTUNE DIV TM DET DREF VDD VSS

xcore VP VN EN LP IREF CODE0 CODE1 CODE2 CODE3 VTUNE VDD VSS vco_core

* matched buffers, one clocks the prescaler
xbufp VP FBP FBP CLK EN VDD VSS vco_buffer
xbufn VN FBN FBN CLKDUMMY EN VDD VSS vco_buffer
xprescaler CLK DIV EN VDD VSS vco_prescaler
xdummy CLKDUMMY VDD VSS vco_load

* amplitude detector
xdetector VP VN EN TM DET DREF VDD VSS vco_detector

* Top-level wires, estimated until the macro's extraction measures them: each tank node
* carries the buffer's tap (20 um, about 4 fF) and the detector's (50 um, about 5 fF), each
* buffer output its 25 um to the next clocked gates (about 3 fF), DIV its 200 um to the
* counter and its pin (about 20 fF), and DET and DREF 100 um each to their pins (about 10 fF)
cwirevp VP VSS 9f
cwirevn VN VSS 9f
cwireclk CLK VSS 3f
cwireclkd CLKDUMMY VSS 3f
cwirediv DIV VSS 20f
cwiredet DET VSS 10f
cwiredref DREF VSS 10f
.ends vco_top
