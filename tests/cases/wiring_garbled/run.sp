two wired nets
x1 a b dut
itest b a dc 0 ac 1
.end
