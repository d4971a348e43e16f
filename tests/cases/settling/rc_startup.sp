RC start-up with the vector and file names of the lna24 startup bench
* PD falls at 100 ns and lets a 10k, 100p RC charge towards the supply. A 1 mS transconductor
* draws a supply current in proportion to the RC node, so the current settles with tau = 1 us.
* The run ends more than 10 us after the PD edge.
Vdd vdd 0 1.2
Vpd pd 0 dc 0 pulse(1.2 0 100n 1n 1n 1 2)
Edrive drive 0 vdd pd 1
Rcharge drive g 10k
Ccharge g 0 100p
Gload vdd 0 g 0 1m

.option method=gear
.control
op
let supply_op = -i(Vdd)
let gate_op = v(g)
write startup_op.raw supply_op gate_op

tran 2n 10.2u
let supply = -i(Vdd)
let gate = v(g)
let enable = v(pd)
write startup_tran.raw supply gate enable
.endc
.end
