* Ladder leaves of known conductance for the summing-node current fragment: each half
* passes scale (D + 1) / (256 runit) from its input to its summing node, D from the code
* lines. msb = 0 makes a leaf blind to code7.
.param vdd=1.8
.subckt known inp inn sp sn dump c0 c1 c2 c3 c4 c5 c6 c7 b0 b1 b2 b3 b4 b5 b6 b7 vss
+ runit=1000 scale=1 msb=1
bweight weight vss v = 1 + u(v(c0)-0.9) + 2*u(v(c1)-0.9) + 4*u(v(c2)-0.9) + 8*u(v(c3)-0.9)
+ + 16*u(v(c4)-0.9) + 32*u(v(c5)-0.9) + 64*u(v(c6)-0.9) + msb*128*u(v(c7)-0.9)
rweight weight vss 1e6
bp vss sp i = scale*(v(inp)-v(sp))*v(weight)/(256*runit)
bn vss sn i = scale*(v(inn)-v(sn))*v(weight)/(256*runit)
.ends
