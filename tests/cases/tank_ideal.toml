# Nearly ideal 1 nH for the sizing cases: every parasitic is negligible

[design]
frequency_ghz = 1.5915494309189535
qd_target = 10.0

[winding]
ls_nh = 1.0
rs_dc_ohm = 1e-6
thickness_um = 0.001
conductivity_s_per_m = 1e3

[coupling]
cp_ff = 1e-6
rp_ohm = 1e-6

[port1]
cox_ff = 1e-6
csub_ff = 1e-6
rsub_ohm = 1e15

[port2]
cox_ff = 1e-6
csub_ff = 1e-6
rsub_ohm = 1e15
