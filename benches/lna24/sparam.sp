lna24 S-parameters over the band
* Lg, Ls, the load inductor and the 50 ohm ports are bench parts, set from the sizing file.
.include models/inductor.lib
.include sizing/lna24_external.sp

Vdd VDD 0 {vdd}
Vpd PD 0 0

* Tile with port 2 on OUT, as a network analyser sees it
Vport1 PORT 0 dc 0 ac 1 portnum 1 z0 50
Xdut RFIN SRC OUT PD VDD 0 lna24
XLg PORT RFIN external_inductor l={lg_h} f0={design_freq}
XLs SRC 0 external_inductor l={ls_h} f0={design_freq}
XLload OUT VDD external_inductor l={lload_h} f0={design_freq}
Cload OUT 0 100f
Cpad_rfin RFIN 0 {rfin_pad_f + cdc_plate_f}
Cpad_out OUT 0 {out_pad_f}

* Port 2 behind a DC block, so that OUT keeps its operating point
Cblock OUT BLOCKED 1n
Vport2 BLOCKED 0 dc 0 ac 0 portnum 2 z0 50

* A second tile in use, with OUT loaded as in the gain bench. It shares only the ideal supplies
* with the first, so its port 3 reflection is its S11 and the first tile's figures do not move.
Vport3 PORT_USE 0 dc 0 ac 0 portnum 3 z0 50
Xuse RFIN_USE SRC_USE OUT_USE PD VDD 0 lna24
XLg_use PORT_USE RFIN_USE external_inductor l={lg_h} f0={design_freq}
XLs_use SRC_USE 0 external_inductor l={ls_h} f0={design_freq}
XLload_use OUT_USE VDD external_inductor l={lload_h} f0={design_freq}
Cload_use OUT_USE 0 100f
Cpad_rfin_use RFIN_USE 0 {rfin_pad_f + cdc_plate_f}
Cpad_out_use OUT_USE 0 {out_pad_f}

.control
sp lin 17 2.40g 2.48g
write sparam_band.raw S_1_1 S_2_1 S_1_2 S_2_2 S_3_3
.endc
.end
