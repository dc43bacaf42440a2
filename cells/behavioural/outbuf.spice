* Behavioural output buffer
.subckt outbuf ip in op on vbn vdd vss
Cip ip vss 20f
Cin in vss 20f
Bop op vss V = v(vdd,vss) - 0.2 + 0.2*tanh(4*v(ip,in))
Bon on vss V = v(vdd,vss) - 0.2 - 0.2*tanh(4*v(ip,in))
Cop op vss 200f
Con on vss 200f
.ends outbuf
