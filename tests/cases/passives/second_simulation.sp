* Second simulation of one rppd, one rhigh and one cap_cmim at sizes the passives table was not fitted at, typ, 27 C
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27

* Resistors at 0.1 V, bulk at 0 V
Vppd ppd 0 dc 0.1
Xppd ppd 0 0 rppd w=1u l=7.3u
Vhigh high 0 dc 0.1
Xhigh high 0 0 rhigh w=0.5u l=13.7u

* Capacitor driven at 1 MHz
Vmim mim 0 dc 0 ac 1
Xmim mim 0 cap_cmim w=17.3u l=17.3u

.control
set num_threads=1
op
let ppd_ohms = v(ppd) / (-i(Vppd))
let high_ohms = v(high) / (-i(Vhigh))
write resistors.raw ppd_ohms high_ohms
ac lin 1 1e6 1e6
let mim_farads = -1 / (2 * pi * frequency * imag(1 / (-i(Vmim))))
write capacitor.raw mim_farads
.endc
.end
