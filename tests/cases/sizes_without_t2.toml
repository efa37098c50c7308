[core]
t1_units = 96
t1_emitters = 1
t2_emitters = 4
t1_cluster = [8, 12]
side_cluster = [8, 3]
end_cluster = [6, 4]
