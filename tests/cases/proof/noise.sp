* Sized stage with its output matched to 50 ohm, input noise and response at the design frequency, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include inductor.lib
.include lna24_sized.sp
.include design.inc

* Port 1
* Rsource is held at 290 K by dtemp, because the temp parameter of a resistor acts as an offset here.
Vs emf 0 dc 0 ac 1
Rsource emf port 50 dtemp=-10.15

* Supplies
Vdd vdd 0 dc 1.2
Vbias vbias 0 dc {vgs}

* Stage, its output match and port 2
* The shunt and port 2 are the load of the two-port, not part of it, so their noise is left out.
X1 port out vdd vbias 0 lna24_sized
Lfeed vdd out 1m
Cblock out load 1u
Rshunt load 0 50 noisy=0
Rport2 load 0 50 noisy=0

.control
set num_threads=1

ac lin 1 $&frequency $&frequency
let port_voltage = v(port)
let load_voltage = v(load)
write response.raw port_voltage load_voltage

noise v(load) Vs lin 1 $&frequency $&frequency
setplot noise1
let input_noise = inoise_spectrum
write input_noise.raw input_noise
.endc
.end
