lna24 voltage gain over the band
* Lg, Ls, the load inductor and the 50 ohm source are bench parts, set from the sizing file.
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

* The incident voltage is half of the 1 V EMF.
.control
ac lin 17 2.40g 2.48g
let gain = v(OUT) / 0.5
write gain_band.raw gain
.endc
.end
