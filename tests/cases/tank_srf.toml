# Self-resonance case: 1 nH with 100 fF differential (Cp 50 fF, ports 100 fF each)

[design]
frequency_ghz = 2.44
qd_target = 10.0

[winding]
ls_nh = 1.0
rs_dc_ohm = 0.01
thickness_um = 0.001
conductivity_s_per_m = 1e3

[coupling]
cp_ff = 50.0
rp_ohm = 1e-6

[port1]
cox_ff = 200.0
csub_ff = 200.0
rsub_ohm = 1e15

[port2]
cox_ff = 200.0
csub_ff = 200.0
rsub_ohm = 1e15
