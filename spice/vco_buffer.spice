* Tank buffer
.include vco_buffer_core.spice

.subckt vco_buffer IN OUT EN VDD VSS

* Join the self-bias node here. The core keeps its two sides on separate ports so that the
* loop-gain testbench can break the loop at the inverter gate.
xcore IN BIAS BIAS OUT EN VDD VSS vco_buffer_core
.ends vco_buffer
