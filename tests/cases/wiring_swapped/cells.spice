* two wired nets, the larger loss listed first
.subckt dut A B
Rw0 B__1 B 1
Rw1 A A__1 2
Rdev A__1 B__1 10
.ends dut
