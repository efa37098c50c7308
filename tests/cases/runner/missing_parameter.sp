missing device parameter
Vsupply vdd 0 {vdd}
R1 vdd b 2k
R2 b 0 1k
Ic 0 c 10u
XQ1 c c 0 0 npn13G2 Nx=1

.control
op
print @q.xq1.qnpn13g2[nosuch]
.endc

.end
