lna24 stability factors from 0.1 to 20 GHz
* Lg, Ls, the load inductor and the 50 ohm ports are bench parts, set from the sizing file.
.include models/inductor.lib
.include sizing/lna24_external.sp

Vdd VDD 0 {vdd}
Vpd PD 0 0

* Tile with port 2 on OUT, as in the sparam bench
Vport1 PORT 0 dc 0 ac 1 portnum 1 z0 50
Xdut RFIN SRC OUT PD VDD 0 lna24
XLg PORT RFIN external_inductor l={lg_h} f0={design_freq}
XLs SRC 0 external_inductor l={ls_h} f0={design_freq}
XLload OUT VDD external_inductor l={lload_h} f0={design_freq}
Cload OUT 0 100f
Cpad_rfin RFIN 0 {rfin_pad_f + cdc_plate_f}
Cpad_out OUT 0 {out_pad_f}

Cblock OUT BLOCKED 1n
Vport2 BLOCKED 0 dc 0 ac 0 portnum 2 z0 50

.control
sp dec 3000 0.1g 20g
write stability_sweep.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
