divider and diode-connected npn13G2
Vsupply vdd 0 {vdd}
R1 vdd b 2k
R2 b 0 1k
Ic 0 c 10u
XQ1 c c 0 0 npn13G2 Nx=1
Btemp t 0 V = temper

.control
op
let vb_mv = v(b) * 1e3
let vbe_mv = v(c) * 1e3
let temp_c = v(t)
print vb_mv vbe_mv temp_c
print @q.xq1.qnpn13g2[ic]
echo "x = 1.5"
.endc

.end
