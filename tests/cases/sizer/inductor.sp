* External inductor model at its design frequency, 1, 5 and 20 nH at 2.44 GHz and 1 and 6 nH at 5.8 GHz
.temp 27
.include inductor.lib

* Designed for 2.44 GHz
Idrive1 0 a1 dc 0 ac 1
X1 a1 0 external_inductor l=1n f0=2.44g
Idrive2 0 a2 dc 0 ac 1
X2 a2 0 external_inductor l=5n f0=2.44g
Idrive3 0 a3 dc 0 ac 1
X3 a3 0 external_inductor l=20n f0=2.44g

* Designed for 5.8 GHz
Idrive4 0 a4 dc 0 ac 1
X4 a4 0 external_inductor l=1n f0=5.8g
Idrive5 0 a5 dc 0 ac 1
X5 a5 0 external_inductor l=6n f0=5.8g

.control
set num_threads=1

ac lin 1 2.44e9 2.44e9
let low_1n = v(a1)
let low_5n = v(a2)
let low_20n = v(a3)
write low.raw low_1n low_5n low_20n

ac lin 1 5.8e9 5.8e9
let high_1n = v(a4)
let high_6n = v(a5)
write high.raw high_1n high_6n
.endc
.end
