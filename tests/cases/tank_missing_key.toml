# Port 2 lacks its substrate resistance

[design]
frequency_ghz = 2.44
qd_target = 10.0

[winding]
ls_nh = 3.0
rs_dc_ohm = 2.0
thickness_um = 3.0
conductivity_s_per_m = 3.03e7

[coupling]
cp_ff = 20.0
rp_ohm = 5.0

[port1]
cox_ff = 100.0
csub_ff = 30.0
rsub_ohm = 330.0

[port2]
cox_ff = 100.0
csub_ff = 30.0
