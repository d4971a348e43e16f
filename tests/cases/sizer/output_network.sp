* Tile output network of the sized stage at 2.44 GHz, with the stage as a noisy source and a transconductance, 27 C
.temp 27
.include inductor.lib
.include design.inc

* Port and stage noise
* Both resistors are held at 290 K by dtemp, because the temp parameter of a resistor acts as an offset here.
Vs port 0 dc 0 ac 1
Rsource port inner 50 dtemp=-10.15
Rstage inner n {stage_resistance} dtemp=-10.15

* Stage output current and admittance
Gstage out 0 n 0 {transconductance}
Routput out 0 {output_resistance} noisy=0
Coutput out 0 {output_capacitance}

* Load
XLload out 0 external_inductor l={lload} f0={design_frequency}
Rload out 0 {rload}

.control
set num_threads=1

ac lin 1 2.44e9 2.44e9
let output = v(out)
write gain.raw output

noise v(out) Vs lin 1 2.44e9 2.44e9
setplot noise1
let input_noise = inoise_spectrum
write input_noise.raw input_noise
.endc
.end
