# A table of one corner for the search's short runs: rows without the startup bench, so that an evaluation takes
# seconds. The core is drawn and extracted with signoff/bandgap.toml.
kind = "analog"
kit = "ihp-sg13g2"
include = "signoff/spice.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "iq"
figure = "dc.iq_ua"
max = 10
unit = "uA"
at = {vdd = 3.3}

[[spec]]
name = "tc"
figure = "tempco.tc_ppm"
max = 50
unit = "ppm/C"

[[spec]]
name = "psrr_100hz"
figure = "psrr.psrr_100hz_db"
min = 70
unit = "dB"

[[spec]]
name = "vref_sigma"
figure = "dc.vref_mv"
max = 5
unit = "mV"
statistic = "sigma"
samples = 4
corners = ["tt"]

[[spec]]
name = "vce_max"
figure = "dc.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 3.6, temp = 125}

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {cload = ["0p", "10p"]}
