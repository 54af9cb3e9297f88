* Model fit fixture: supplies, pins, core, inductor and the next stages
.param code=0 tune=0 lp=0 tsleep=1

* supplies, one for each block so that each current is read alone
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vdd}

* reference, code and other pins through source resistance
.include pins.inc
vtune vts 0 {tune*vdd}
rtune vts vtune 1k
vtm tms 0 0
rtm tms tm 1k
* EN falls at tsleep, long after every run but the sleep run's
ven ens 0 pwl(0 {vdd} {tsleep} {vdd} {tsleep+50p} 0)
ren ens en 1k
vlp lps 0 {lp*vdd}
rlp lps lp 1k

* core, inductor and the next stages
xcore vp vn en lp iref code0 code1 code2 code3 vtune vddc 0 vco_core
xind vp vn 0 tank_inductor
xbufp vp fbp fbp clkp en vddb 0 vco_buffer
xbufn vn fbn fbn clkn en vddb 0 vco_buffer
xloadp clkp vddl 0 vco_load
xloadn clkn vddl 0 vco_load
xdetector vp vn en tm det dref vddd 0 vco_detector
cdet det 0 10p
cdref dref 0 10p

* Top-level wires, estimated until the macro's extraction measures them: each tank node
* carries the buffer's tap (20 um, about 4 fF) and the detector's (50 um, about 5 fF), and
* each buffer output its 25 um to the next clocked gates (about 3 fF)
cwirevp vp 0 9f
cwirevn vn 0 9f
cwireclkp clkp 0 3f
cwireclkn clkn 0 3f
