# A small table for the search's own tests: two corners of the specification and one row of each kind.
# The core is drawn and extracted with signoff/bandgap.toml.
kind = "analog"
kit = "ihp-sg13g2"
include = "signoff/spice.toml"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 2.7
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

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
corners = ["tt", "ss_cold_low"]

[[spec]]
name = "started_1us"
figure = "startup.started_1us"
min = 1

[[spec]]
name = "settle_1us"
figure = "startup.settle_1us_us"
max = 100
unit = "us"

[[spec]]
name = "area"
figure = "bandgap.area_um2"
max = 50000
unit = "um2"

[[spec]]
name = "vce_max"
figure = "dc.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 3.6, temp = 125}

[[spec]]
name = "psrr_10khz"
figure = "psrr.psrr_10khz_db"
min = 50
unit = "dB"
stretch = true

[[spec]]
name = "core_dvbe_vt"
figure = "core.dvbe_vt"
min = 2.0171
max = 2.1418
corners = ["tt"]
reason = "the search's tests hold the core at one corner"

[[spec]]
name = "core_ua"
figure = "dc.core_ua"
min = 2.5
max = 12
unit = "uA"
samples = 4
corners = ["tt", "ss_cold_low"]

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {cload = ["0p", "10p"]}
