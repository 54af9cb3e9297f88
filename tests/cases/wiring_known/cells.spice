* two wired nets around a device resistor
.subckt dut A B
Rw0 A A__1 2
Rw1 B__1 B 1
Rdev A__1 B__1 10
Rfloat0 A__1 0 1e15
.ends dut
