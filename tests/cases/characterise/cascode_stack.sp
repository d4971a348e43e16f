* Cascode stack of one sg13_lv_nmos finger over another, M1 at VGS = 0.5 V, VDD = 1.2 V, l = 0.13 um, tt, 27 C
.lib cornerMOSlv.lib mos_tt
.temp 27

* M1 with its gate at VGS, M2 with gate and drain at VDD, both bulks at 0
Vg g 0 dc 0.5
Vdd vdd 0 dc 1.2
Vd2 d2 0 dc 1.2
X1 x g 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1
X2 d2 vdd s2 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1

* Cascode node driven by a current, with the current into M2's source read
Vprobe x s2 dc 0
Idrive 0 x dc 0 ac 1

.control
set num_threads=1
op
let node = v(x)
let drain = -i(Vd2)
let gds = @n.x2.nsg13_lv_nmos[gds]
write stack_op.raw node drain gds
ac lin 1 2.44e9 2.44e9
let source_current = i(Vprobe)
let drain_current = -i(Vd2)
let node_voltage = v(x)
write stack_ac.raw source_current drain_current node_voltage
.endc
.end
