* Sized stage with its output matched to 50 ohm, S-parameters at the design frequency, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include inductor.lib
.include lna24_sized.sp
.include design.inc

* Ports
Vport1 port 0 dc 0 ac 1 portnum 1 z0 50
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50

* Supplies
Vdd vdd 0 dc 1.2
Vbias vbias 0 dc {vgs}

* Stage and its output match
* Lfeed and Cblock are ideal bench parts, so that OUT sees only the shunt and port 2.
X1 port out vdd vbias 0 lna24_sized
Lfeed vdd out 1m
Cblock out load 1u
Rshunt load 0 50

.control
set num_threads=1

op
let supply = -i(Vdd)
let m1_drain = v(x1.x)
write supply.raw supply m1_drain

sp lin 1 $&frequency $&frequency
let s11 = s_1_1
let s21 = s_2_1
let s12 = s_1_2
let s22 = s_2_2
write sparameters.raw s11 s21 s12 s22
.endc
.end
