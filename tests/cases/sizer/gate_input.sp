* Impedance into the M1 gate of a cascode of 24 one-finger sg13_lv_nmos devices, Ls = 2 nH, 2.44 GHz, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27
.include inductor.lib

* Cascode, M1 and M2 each as 24 one-finger instances with the bulk at ground
.subckt cascode_24 x g s cascode vdd
XM1_1 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_2 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_3 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_4 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_5 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_6 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_7 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_8 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_9 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_10 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_11 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_12 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_13 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_14 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_15 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_16 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_17 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_18 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_19 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_20 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_21 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_22 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_23 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM1_24 x g s 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_1 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_2 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_3 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_4 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_5 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_6 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_7 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_8 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_9 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_10 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_11 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_12 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_13 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_14 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_15 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_16 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_17 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_18 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_19 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_20 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_21 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_22 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_23 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
XM2_24 vdd cascode x 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
.ends cascode_24

* Bias
* The M2 gate at 1.16 V puts the M1 drain at 0.60 V, the VDS at which the table took each finger.
Vbias bias 0 dc 0.5
Vcascode cascode 0 dc 1.16
Vdd1 vdd1 0 dc 1.2
Vdd2 vdd2 0 dc 1.2

* Without Cex
Idrive1 0 g1 dc 0 ac 1
Rbias1 g1 bias 200k
XLs1 s1 0 external_inductor l=2n f0=2.44g
Xcore1 x1 g1 s1 cascode vdd1 cascode_24

* With Cex = 150 fF
* Cex is an ideal capacitor here because the sizer takes it as one.
Idrive2 0 g2 dc 0 ac 1
Rbias2 g2 bias 200k
Cex2 g2 s2 150f
XLs2 s2 0 external_inductor l=2n f0=2.44g
Xcore2 x2 g2 s2 cascode vdd2 cascode_24

.control
set num_threads=1

op
let gate = v(g1)
let drain = v(x1)
let source = v(s1)
let supply = -i(Vdd1)
write operating_point.raw gate drain source supply

ac lin 1 2.44e9 2.44e9
let plain = v(g1)
let with_cex = v(g2)
write impedance.raw plain with_cex
.endc
.end
