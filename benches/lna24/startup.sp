lna24 start-up from power-down
* Lg, Ls, the load inductor and the 50 ohm source are bench parts, set from the sizing file.
.include models/inductor.lib
.include sizing/lna24_external.sp

* The operating point takes PD low from the dc value, and the transient starts from PD high.
Vdd VDD 0 {vdd}
Vpd PD 0 dc 0 pulse({vdd} 0 100n 1n 1n 1 2)
Xdut RFIN SRC OUT PD VDD 0 lna24
XLg PORT RFIN external_inductor l={lg_h} f0={design_freq}
Rsource PORT 0 50
XLs SRC 0 external_inductor l={ls_h} f0={design_freq}
XLload OUT VDD external_inductor l={lload_h} f0={design_freq}
Cload OUT 0 100f

.option method=gear
.control
op
let supply_op = -i(Vdd)
let gate_op = v(xdut.g)
write startup_op.raw supply_op gate_op

tran 2n 10.2u
let supply = -i(Vdd)
let gate = v(xdut.g)
let enable = v(PD)
write startup_tran.raw supply gate enable
.endc
.end
