lna24 third-order intermodulation in the band
* Lg, Ls, the load inductor and the 50 ohm source are bench parts, set from the sizing file.
.include models/inductor.lib
.include sizing/lna24_external.sp

Vdd VDD 0 {vdd}
Vpd PD 0 0
Vlow EMF MID dc 0 sin(0 0 2.42g)
Vhigh MID 0 dc 0 sin(0 0 2.44g)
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
set appendwrite

* The tones lie on a 20 MHz grid, so one window of 50 ns holds whole cycles of both tones and
* of the products at 2.40 and 2.46 GHz. Each level is the available power of one tone in dBm.
foreach level -40 -35
  setplot const
  let emf = 2 * sqrt(0.1 * 10 ^ ($level / 10))
  alter @Vlow[sin] = [ 0 $&emf 2.42e9 ]
  alter @Vhigh[sin] = [ 0 $&emf 2.44e9 ]

  * The products lie about 50 dB under the tones, so the step is 50 ns / 16384. At twice that
  * step the intercept at tt_27 moved by 0.27 dB.
  tran 3.0517578125p 62n 12n 3.0517578125p
  linearize
  let level_dbm = 0 * time + $level
  let out = v(OUT)
  let incident = v(EMF) / 2
  write twotone_tran.raw level_dbm out incident
  destroy all
end
.endc
.end
