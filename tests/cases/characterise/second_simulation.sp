* Second simulation of one sg13_lv_nmos finger at VGS = 0.5 V, VDS = 0.6 V, l = 0.13 um, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* Current gain with the drain shorted, for fT
Vg1 g1 0 dc 0.5 ac 1
Vd1 d1 0 dc 0.6 ac 0
X1 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Drain and gate steps, for gm and gds
Vg2 g2 0 dc 0.5
Vd2 d2 0 dc 0.6
X2 d2 g2 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Input admittance with a 5 kohm load, fed for DC through 1 H so that VDS stays at 0.6 V
Vg3 g3 0 dc 0.5 ac 1
Vd3 feed3 0 dc 0.6
Lfeed3 feed3 d3 1
Vload3 load3 0 dc 0.6
Rload3 d3 load3 5k
X3 d3 g3 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Drain driven by a current, gate and source at AC ground
Vg4 g4 0 dc 0.5
Vd4 feed4 0 dc 0.6
Lfeed4 feed4 d4 1
Idrive4 0 d4 dc 0 ac 1
X4 d4 g4 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Source driven by a current, gate and drain at AC ground, with their currents read
Vg5 g5 0 dc 0.5
Vd5 d5 0 dc 0.6
Vs5 feed5 0 dc 0
Lfeed5 feed5 s5 1
Idrive5 0 s5 dc 0 ac 1
X5 d5 g5 s5 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Gate driven by a current, fed for DC through 1 H, drain and source at AC ground
Vg6 feed6 0 dc 0.5
Lfeed6 feed6 g6 1
Idrive6 0 g6 dc 0 ac 1
Vd6 d6 0 dc 0.6
Vs6 s6 0 dc 0
X6 d6 g6 s6 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Drain driven by a current, gate and source at AC ground, with the source current read
Vg7 g7 0 dc 0.5
Vd7 feed7 0 dc 0.6
Lfeed7 feed7 d7 1
Idrive7 0 d7 dc 0 ac 1
Vs7 s7 0 dc 0
X7 d7 g7 s7 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

.control
set num_threads=1

dc Vg2 0.495 0.505 0.005
let drain_vgs = -i(Vd2)
write gate_step.raw drain_vgs
dc Vd2 0.595 0.605 0.005
let drain_vds = -i(Vd2)
write drain_step.raw drain_vds

ac dec 40 1e8 1e12
let h21 = mag(i(Vd1) / i(Vg1))
write current_gain.raw h21

ac lin 1 2.44e9 2.44e9
let input_loaded = -i(Vg3)
let drain_impedance = v(d4)
let source_impedance = v(s5)
let gate_from_source = -i(Vg5)
let drain_from_source = -i(Vd5)
let gate_impedance = v(g6)
let source_from_gate = -i(Vs6)
let drain_voltage = v(d7)
let source_from_drain = -i(Vs7)
write admittance.raw input_loaded drain_impedance source_impedance gate_from_source drain_from_source gate_impedance source_from_gate drain_voltage source_from_drain
.endc
.end
