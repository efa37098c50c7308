[[spec]]
name = "core_dvbe_vt"
figure = "core.dvbe_vt"
min = 2.0171
maximum = 2.1418
