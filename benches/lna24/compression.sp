lna24 gain compression over the band
* Lg, Ls, the load inductor and the 50 ohm source are bench parts, set from the sizing file.
.include models/inductor.lib
.include sizing/lna24_external.sp

Vdd VDD 0 {vdd}
Vpd PD 0 0
Vsource EMF 0 dc 0 ac 1 sin(0 0 2.44g)
Rsource EMF PORT 50

* Tile and its external parts
Xdut RFIN SRC OUT PD VDD 0 lna24
XLg PORT RFIN external_inductor l={lg_h} f0={design_freq}
XLs SRC 0 external_inductor l={ls_h} f0={design_freq}
XLload OUT VDD external_inductor l={lload_h} f0={design_freq}
Cload OUT 0 100f
Cpad_rfin RFIN 0 {rfin_pad_f + cdc_plate_f}
Cpad_out OUT 0 {out_pad_f}

* A tighter truncation-error tolerance than the default of 7, because at -10 dBm the
* trapezoidal integration otherwise stops with a time step too small at ss_bcs_m40.
.option trtol=1

.control
set appendwrite

* Small-signal gain to the incident wave, half of the 1 V EMF
ac lin 3 2.40g 2.48g
let gain = v(OUT) / 0.5
write compression_ac.raw gain
setplot const
let small_signal = db(ac1.gain)

* Levels of available power in dBm. The EMF is twice the incident wave, whose peak is
* sqrt(2 x 50 ohm x P).
compose levels values (-40) (-35) (-32.5) (-30) (-27.5) (-25) (-22.5) (-20) (-17.5) (-15) (-10)
let count = length(levels)
let index = 0

* The levels at a frequency stop once the gain is 1.1 dB off at -30 dBm or above, because the
* tile is then past its 1 dB point, and the top levels drive OUT to several volts, where the
* integration can fail. The -30 dBm level always runs, since it gives the device voltage.
foreach frequency 2.40e9 2.44e9 2.48e9
  setplot const
  let step = 1 / (64 * $frequency)
  let start = 6n
  let stop = start + 4 / $frequency
  let position = 0
  while position < count
    setplot const
    let level = levels[position]
    let emf = 2 * sqrt(0.1 * 10 ^ (level / 10))
    alter @Vsource[sin] = [ 0 $&emf $frequency ]
    tran $&step $&stop $&start $&step

    * The last time reached tells an aborted run from a whole one.
    let reached_at = vecmax(time)
    let reached = 0 * time + reached_at
    unlet reached_at
    linearize
    let frequency_hz = 0 * time + $frequency
    let level_dbm = 0 * time + const.level
    let level_index = 0 * time + const.position
    let level_count = 0 * time + const.count
    let out = v(OUT)
    let gate = v(xdut.g)
    let cascode = v(xdut.xcore.x)
    let source = v(SRC)
    let supply_node = v(VDD)
    let supply = -i(Vdd)
    write compression_tran.raw frequency_hz level_dbm level_index level_count reached out gate cascode source supply_node supply

    * Gain change of the fundamental over the window, without its closing sample
    let last = length(time) - 2
    let phase = 2 * pi * $frequency * time[0, last]
    let inphase = mean(out[0, last] * cos(phase))
    let quadrature = mean(out[0, last] * sin(phase))
    let at = const.index
    let change = db(2 * sqrt(inphase ^ 2 + quadrature ^ 2) / (const.emf / 2)) - const.small_signal[at]
    if mag(change) > 1.1 & const.level >= -30
      destroy all
      break
    end
    destroy all
    let position = position + 1
  end
  let index = index + 1
end
.endc
.end
