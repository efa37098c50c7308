# The chosen sizes of `make size SEARCH="--trials 2 --local 0 --counts 112"` on the grid of 0.01 um, whose loop
# bench at tt ran into the 900 s time-out of the session in dynamic and then true gmin stepping. The counts and
# the held sizes are those of sizes/bandgap.toml, as in that search.

[core]
# T1 of one-emitter units and T2 of twice as many four-emitter units, in the
# cluster shapes of least area that the floorplan draws for the count
t1_units = 112
t1_emitters = 1
t2_units = 224
t2_emitters = 4

# Cluster shapes as [rows, columns] of units
t1_cluster = [7, 16]
side_cluster = [7, 4]
end_cluster = [4, 7]

[resistor]
# rppd. R1, R4 and Rx take one width and R2 and R5 another. R1 and R4 are chains of equal
# segments, and so are R2 and R5.
width = 1.0
r2_width = 1.0
r1_segments = 14
r1_length = 43.71
r2_segments = 2
r2_length = 20.84
rx_segments = 2
rx_length = 28.58

[amplifier]
# amplifier variant of the block table; only 3 ships
variant = 3
n = 5
j = 16
m1_w = 10.33
m1_l = 1.85
pmos_w = 3.12
pmos_l = 7.56
nmos_w = 2.98
nmos_l = 4.64
cc_units = 6
cc_side = 34.37

[startup]
c2_side = 25.8
m18_w = 0.5
m18_l = 20.0
m19_w = 1.0
m19_l = 1.0
inverter_w = 1.0
inverter_l = 1.0
m22_w = 1.0
m22_l = 1.0
