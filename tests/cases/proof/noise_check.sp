* Two 50 ohm resistors at 290 K in series from the source, whose input noise is twice the source's own, 27 C
.temp 27

* Both resistors are held at 290 K by dtemp, because the temp parameter of a resistor acts as an offset here.
Vs emf 0 dc 0 ac 1
Rsource emf middle 50 dtemp=-10.15
Rseries middle load 50 dtemp=-10.15
Rprobe load 0 1e12 noisy=0

.control
set num_threads=1

noise v(load) Vs lin 1 2.44e9 2.44e9
setplot noise1
let input_noise = inoise_spectrum
write input_noise.raw input_noise
.endc
.end
