lna24 supply current with PD low and with PD high
* Lg, Ls, the load inductor and the 50 ohm source are bench parts, set from the sizing file.
.include models/inductor.lib
.include sizing/lna24_external.sp

Vdd VDD 0 {vdd}
Vpd PD 0 0
Xdut RFIN SRC OUT PD VDD 0 lna24
XLg PORT RFIN external_inductor l={lg_h} f0={design_freq}
Rsource PORT 0 50
XLs SRC 0 external_inductor l={ls_h} f0={design_freq}
XLload OUT VDD external_inductor l={lload_h} f0={design_freq}
Cload OUT 0 100f

.control
op
let active = -i(Vdd) * 1e6
let header_drop = v(VDD) - v(xdut.xbias.head)
let mirror_gate = v(xdut.xbias.mirror)
let gate = v(xdut.g)
echo "idd_ua = $&active"
echo "header_drop_v = $&header_drop"
echo "mirror_gate_v = $&mirror_gate"
echo "gate_v = $&gate"

* Power-down
alter Vpd dc={vdd}
op
let standby = -i(Vdd) * 1e9
echo "idd_pd_na = $&standby"
.endc
.end
