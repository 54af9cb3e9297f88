* a resistor with a garbled value
.subckt dut A B
Rw0 A A__1 2x0hm
Rw1 B__1 B 1
.ends dut
