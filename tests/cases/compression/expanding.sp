Memoryless expanding cubic in place of the lna24 tile, driven as the compression bench drives the tile
* OUT swings about VDD by a1 v + a3 v^3, where v is the incident wave on the 50 ohm termination at PORT.
.param a1 = 9
.param a3 = 2000

Vdd VDD 0 1.2
Vpd PD 0 0
Vsource EMF 0 dc 0 ac 1 sin(0 0 2.44g)
Rsource EMF PORT 50
Xdut PORT SRC OUT PD VDD 0 lna24

.subckt lna24 RFIN SRC OUT PD VDD VSS
Rterm RFIN VSS 50
Egate G VSS RFIN VSS 1
XCORE G SRC OUT VDD VSS cubic_core
Rbias VDD SRC 2k
Rsource SRC VSS 1k
.ends lna24

.subckt cubic_core G S OUT VDD VSS
Bcubic X VSS v = {a1} * v(G) + {a3} * v(G) * v(G) * v(G)
Eout OUT VDD X VSS 1
.ends cubic_core

