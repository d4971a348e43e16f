* Sized lna24 tile with its load at 2.44 GHz, from the port's 50 ohm to 130 fF at OUT, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include inductor.lib
.include lna24_sized.sp
.include design.inc

* Port
* Rsource is held at 290 K by dtemp, because the temp parameter of a resistor acts as an offset here.
Vs emf 0 dc 0 ac 1
Rsource emf port 50 dtemp=-10.15

* Supplies
Vdd vdd 0 dc 1.2
Vbias vbias 0 dc {vgs}

* Tile and load
X1 port out vdd vbias 0 lna24_sized
X2 out vdd lna24_sized_load
Cload out 0 {load_capacitance}

.control
set num_threads=1

op
let supply = -i(Vdd)
write supply.raw supply

ac lin 1 2.44e9 2.44e9
let port = v(port)
let output = v(out)
write response.raw port output

noise v(out) Vs lin 1 2.44e9 2.44e9
setplot noise1
let input_noise = inoise_spectrum
write input_noise.raw input_noise
.endc
.end
