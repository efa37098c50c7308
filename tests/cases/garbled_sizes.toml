[core
t1_units = 96
