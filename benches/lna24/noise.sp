lna24 noise figure over the band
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

.control
* ngspice adds a resistor's temp to the circuit temperature, so the source is held at 290 K
* with dtemp, set from the temperature that the operating point reports for it.
op
let source_offset = 16.85 - @Rsource[temp]
alter Rsource dtemp = $&source_offset

noise v(OUT) Vsource lin 17 2.40g 2.48g
setplot previous
let factor = inoise_spectrum * inoise_spectrum / (4 * 1.380649e-23 * 290 * 50)
write noise_band.raw factor
.endc
.end
