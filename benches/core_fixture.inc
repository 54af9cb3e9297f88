* Core fixture: supply, reference, pins, inductor and the loads of the next stages
.param code0=0 code1=0 code2=0 code3=0 tune=0 tunev=0 lp=0

* supply and reference
vdd vdd 0 {vdd}
iref iref 0 50u
rirefout iref 0 1meg

* control pins through source resistance
vc0 c0s 0 {code0*vdd}
rc0 c0s code0 1k
vc1 c1s 0 {code1*vdd}
rc1 c1s code1 1k
vc2 c2s 0 {code2*vdd}
rc2 c2s code2 1k
vc3 c3s 0 {code3*vdd}
rc3 c3s code3 1k
* VTUNE as a share of VDD, plus volts that hold it when VDD moves
vtune vts 0 {tune*vdd + tunev}
rtune vts vtune 1k
vtm tms 0 0
rtm tms tm 1k
* low current when lp = 1, or from lprise to lpfall
.param lprise=1 lpfall=2
vlp lps 0 pwl(0 {lp*vdd} {lprise} {lp*vdd} {lprise+0.2n} {vdd} {lpfall} {vdd} {lpfall+0.2n} {lp*vdd})
rlp lps lp 1k

* core and inductor
xcore vp vn en lp iref code0 code1 code2 code3 vtune vdd 0 vco_core
xind vp vn 0 tank_inductor

* next stages: both buffers into dummy loads, detector in normal mode
* The includes serve a configuration that lists the core alone.
.include ../spice/vco_load.spice
.include ../spice/vco_buffer.spice
.include ../spice/vco_detector.spice
xbufp vp fbp fbp clkp en vdd 0 vco_buffer
xbufn vn fbn fbn clkn en vdd 0 vco_buffer
xloadp clkp vdd 0 vco_load
xloadn clkn vdd 0 vco_load
xdetector vp vn en tm det dref vdd 0 vco_detector
cdet det 0 10p
cdref dref 0 10p

* Top-level wires, estimated until the macro's extraction measures them: each tank node
* carries the buffer's tap (20 um, about 4 fF) and the detector's (50 um, about 5 fF), and
* each buffer output its 25 um to the next clocked gates (about 3 fF)
cwirevp vp 0 9f
cwirevn vn 0 9f
cwireclkp clkp 0 3f
cwireclkn clkn 0 3f
