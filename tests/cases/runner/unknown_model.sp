unknown model
Vsupply vdd 0 {vdd}
R1 vdd c 10k
XQ1 c c 0 0 nosuchnpn Nx=1

.control
op
print v(c)
.endc

.end
