lna24 operating point, AC and noise at the design frequency
* The one-candidate run that the sizer's speed is measured against.
.include models/inductor.lib
.include sizing/lna24_external.sp

Vdd VDD 0 {vdd}
Vpd PD 0 0
Vsource EMF 0 dc 0 ac 1
Rsource EMF PORT 50

* Tile and its external parts
Xdut RFIN SRC OUT PD VDD 0 lna24
XLg PORT RFIN external_inductor l={lg_h} f0={design_freq}
XLs SRC 0 external_inductor l={ls_h} f0={design_freq}
XLload OUT VDD external_inductor l={lload_h} f0={design_freq}
Cload OUT 0 100f
Cpad_rfin RFIN 0 {rfin_pad_f + cdc_plate_f}
Cpad_out OUT 0 {out_pad_f}

.control
op
ac lin 1 2.44g 2.44g
noise v(OUT) Vsource lin 1 2.44g 2.44g
print frequency
print inoise_spectrum
.endc
.end
