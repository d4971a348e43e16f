* 24 one-finger sg13_lv_nmos instances against one ng=24 instance, VGS = 0.5 V, VDS = 0.6 V, l = 0.13 um, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* Repeated single fingers, as the schematics write M1
Vg1 g1 0 dc 0.5 ac 1
Vd1 d1 0 dc 0.6 ac 0
X1_1 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_2 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_3 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_4 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_5 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_6 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_7 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_8 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_9 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_10 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_11 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_12 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_13 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_14 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_15 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_16 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_17 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_18 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_19 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_20 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_21 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_22 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_23 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X1_24 d1 g1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* One multi-finger instance of the same width
Vg2 g2 0 dc 0.5 ac 1
Vd2 d2 0 dc 0.6 ac 0
X2 d2 g2 0 0 sg13_lv_nmos w=48u l=0.13u ng=24 rfmode=1

.control
set num_threads=1

dc Vg1 0.495 0.505 0.005
let drain_repeated = -i(Vd1)
write gate_step.raw drain_repeated

ac lin 1 2.44e9 2.44e9
let y11_repeated = -i(Vg1)
let y11_single = -i(Vg2)
write admittance.raw y11_repeated y11_single
.endc
.end
