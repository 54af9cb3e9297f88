[design]
frequency_ghz = 2.44
qd_target = 10.0

[winding
ls_nh = = 3.0
