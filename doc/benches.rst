Small-signal benches of lna24
=============================

Four benches measure the small-signal rows of the tile ``lna24``:
``sparam`` for S11, S21 and S12, ``gain`` for the voltage gain, ``noise``
for the noise figure and ``stability`` for the stability factors from 0.1
to 20 GHz. signoff runs each of them at all 13 corners, and the gain bench also in 30 fixed-seed mismatch samples at
tt_27 and at ss_wcs_85. The tile has no layout yet, so every figure below
is of the schematic.

The benches
-----------

Each bench is a plain ngspice deck in ``benches/lna24/``. It instantiates
``lna24`` with PD low and feeds it from ``{vdd}``. Lg, Ls and the load
inductor are instances of ``external_inductor`` from
``models/inductor.lib``, at the values that ``sitvane size`` writes to
``sizing/lna24_external.sp``. The signal comes from a 50 ohm source or
port ahead of Lg.

In use, OUT carries the load inductor to VDD, the 100 fF of the next
stage and the sizer's 30 fF estimate of the OUT pad. The gain and noise
benches load OUT with exactly these three, and so does the in-use half of
the sparam bench.

.. list-table:: Benches and figures
   :header-rows: 1

   * - Bench
     - Figures
     - Analysis
   * - ``sparam``
     - ``s11_port_db``, ``s11_use_db``, ``s11_db``, ``s21_db``,
       ``s12_db``
     - ``sp`` with port 1 ahead of Lg and port 2 on OUT behind a 1 nF DC
       block, both 50 ohm, and port 3 ahead of Lg of a second tile whose
       OUT is loaded as in use
   * - ``gain``
     - ``gain_db``
     - AC, v(OUT) over the incident voltage, which is half of the source
       EMF, with OUT loaded as in use
   * - ``noise``
     - ``nf_db``
     - ``noise`` on v(OUT), referred to the source EMF, with NF =
       10 log10(inoise squared / (4 k 290 K 50 ohm))
   * - ``stability``
     - ``mu_min``, ``mu_freq_ghz``, ``k_min``, ``k_freq_ghz``
     - ``sp`` from 0.1 to 20 GHz at 3000 points per decade, with the tile,
       ports and loads of the first half of the sparam bench

The tile is not one-way at its input. In the sign-off run of the present
sizing, S12 is only about -42.7 dB, but S22 is about -1.7 dB at tt_27, so
the reflection at RFIN moves with the load on OUT. A network analyser sees
the tile with its 50 ohm port on OUT, while the antenna sees it with OUT
loaded as in use, and both conditions are real. The sparam bench therefore
measures S11 under both loads. ``s11_port_db`` is S11 of the tile with
port 2 on OUT, and ``s11_use_db`` is S33 of the second tile. ``s11_db``,
which signoff holds to the row, takes the worse of the two at each
frequency before it picks the worst in the band. At tt_27 in the same run
the port reads -16.745 dB at 2.40 GHz and the tile in use -17.286 dB at
2.48 GHz, so ``s11_db`` is -16.745 dB.

Note that ngspice's ``sp`` analysis loads every port with its z0, so the
tile in use must be a second instance with no port on OUT. The two tiles
share only the ideal supplies, and neither moves the figures of the other.

The noise bench must hold the 50 ohm source at 290 K at every corner.
ngspice adds a resistor's ``temp`` to the circuit temperature, so the deck
reads the temperature of ``Rsource`` after an operating point and sets its
``dtemp`` to the difference from 16.85 C.

The schematic draws no bond pads, and the kit's ``bondpad`` model is an
empty placeholder. The sizer solved Lg with 30 fF of RFIN pad and 11 fF of
Cdc bottom plate at RFIN and 30 fF of pad at OUT, so the three benches add
these as bench capacitors, at the values in ``sizing/lna24_external.sp``.
They must leave the benches once the drawn pads are extracted, and
``signoff/pending`` says so.

Each deck sweeps 2.40 to 2.48 GHz in 17 points, a 5 MHz grid, and writes
its vectors to a raw file. ``benches/lna24/band.py``, the post script of
all three, reads that file and prints the worst value in the band and its
frequency, for example ``s11_db = -16.745`` and ``s11_freq_ghz = 2.4000``
at tt_27 in the sign-off run of the present sizing. The worst is the
greatest S11, S12 and NF and the least S21 and gain. Each figure is
printed to 0.001 dB and rounded toward the worse end, up for S11, S12 and
NF and down for S21 and gain, because signoff judges the printed number. A
true S11 of -8.9996 dB therefore prints as -8.999 dB and fails the -9 dB
row, where plain rounding would print -9.000 and pass it. The script fails
the run when the raw file or a vector is missing, when the two S11 vectors
differ in length, when a value is not finite or is zero, when the sweep
does not reach both band edges, or when a step inside the band is coarser
than 5 MHz.

Checks of the measurement
-------------------------

``tests/test_band.py`` holds the reading to hand calculations and to a
second simulation. The attenuator, load and filter cases replace the
deck's block of the tile and its external parts by a network from
``tests/cases/band/``, so the source, the analysis and the formula are
the bench's own.

.. list-table:: Checks in ``tests/test_band.py``
   :header-rows: 1

   * - Case
     - Measured
     - Expected
   * - Matched attenuator of loss 2 at tt_27
     - 3.0856 dB
     - 10 log10(1 + 300.15/290) = 3.0856 dB, within 0.02 dB
   * - Matched attenuator of loss 2 at tt_85
     - 3.4928 dB
     - 10 log10(1 + 358.15/290) = 3.4928 dB, within 0.02 dB
   * - Noiseless matched load at tt_85
     - 0.0000 dB
     - 0 dB within 0.02 dB. A source left at 85 C would read 0.92 dB.
   * - High-pass network, least gain
     - -16.5298 dB at 2.400 GHz
     - the hand formula at the low edge, within 0.01 dB
   * - Low-pass network, least gain
     - -10.2988 dB at 2.480 GHz
     - the hand formula at the high edge, within 0.01 dB
   * - S11 of the tile at tt_27 and 2.44 GHz, port on OUT
     - -28.348 dB from ``sp``
     - -28.348 dB from Zin = 52.79 - j2.77 ohm in an AC run of the same
       netlist, within 0.1 dB
   * - S11 of the tile at tt_27 and 2.44 GHz, in use
     - 0.0495 + j0.0145 from ``sp``
     - 0.0495 + j0.0145 from Zin = 55.19 + j1.60 ohm in an AC run of the
       gain bench, within 0.001. The port case reads 0.0279 - j0.0262 and
       the tile without the 100 fF 0.0189 + j0.0093, each more than ten
       times the tolerance away.
   * - Two S11 vectors, each the worse at one band edge, in both orders
     - -11.8 dB at 2.40 GHz
     - the vector that is worse there, whichever load it belongs to, and
       not -12.2 dB at 2.48 GHz of the other
   * - Gain of the tile at tt_27 and 2.44 GHz
     - 21.994 dB
     - 22.000 dB predicted by the sizer, within 1 dB

The measured figures are those that
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_band.py tests/test_stability.py``
printed on the present sizing.

The same file checks the rounding of figures 0.0004 dB either side of a
limit, damaged raw files, a 5.01 MHz step, a sweep that
stops 10 kHz short of 2.48 GHz and one that starts 10 kHz above 2.40 GHz,
each of which must fail.

Results over the corners
------------------------

The figures below come from the sign-off run of the present sizing,
``make signoff`` (``signoff run signoff/lna24.toml``) on the schematic, in
the items ``gain/schematic``,
``nf/schematic``, ``s11/schematic``, ``s12/schematic`` and ``s21``, each
read from the post script's output of its run. Each cell gives the worst
value in the band and its frequency in GHz.

.. list-table:: Worst in the band, schematic
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - S12 (dB)
     - S21 (dB)
   * - tt_27
     - 21.769 at 2.480
     - 2.732 at 2.400
     - -16.745 at 2.400
     - -42.696 at 2.440
     - 0.903 at 2.480
   * - tt_m40
     - 21.458 at 2.480
     - 2.322 at 2.480
     - -14.602 at 2.480
     - -44.327 at 2.415
     - 0.510 at 2.480
   * - tt_85
     - 21.859 at 2.480
     - 3.090 at 2.400
     - -14.605 at 2.400
     - -41.512 at 2.455
     - 1.044 at 2.480
   * - ss_wcs_m40
     - 21.029 at 2.480
     - 2.542 at 2.480
     - -12.605 at 2.480
     - -45.755 at 2.400
     - -0.591 at 2.480
   * - ss_wcs_85
     - 21.338 at 2.480
     - 3.312 at 2.400
     - -16.731 at 2.480
     - -42.668 at 2.430
     - -0.153 at 2.480
   * - ff_bcs_m40
     - 22.079 at 2.480
     - 2.110 at 2.400
     - -16.026 at 2.480
     - -43.994 at 2.435
     - 1.804 at 2.480
   * - ff_bcs_85
     - 22.351 at 2.480
     - 2.895 at 2.400
     - -12.515 at 2.400
     - -41.188 at 2.475
     - 2.209 at 2.480
   * - sf_m40
     - 21.263 at 2.480
     - 2.386 at 2.480
     - -15.320 at 2.480
     - -45.027 at 2.420
     - 0.273 at 2.480
   * - sf_85
     - 21.577 at 2.480
     - 3.209 at 2.400
     - -13.936 at 2.400
     - -42.060 at 2.455
     - 0.713 at 2.480
   * - fs_m40
     - 21.793 at 2.480
     - 2.227 at 2.480
     - -13.644 at 2.480
     - -44.099 at 2.410
     - 0.868 at 2.480
   * - fs_85
     - 22.181 at 2.480
     - 2.966 at 2.400
     - -15.615 at 2.400
     - -41.304 at 2.445
     - 1.398 at 2.480
   * - ss_bcs_m40
     - 21.010 at 2.480
     - 2.456 at 2.400
     - -14.148 at 2.400
     - -45.798 at 2.455
     - 0.618 at 2.480
   * - ff_wcs_85
     - 22.539 at 2.480
     - 2.857 at 2.480
     - -12.810 at 2.480
     - -41.099 at 2.410
     - 1.224 at 2.480

The least gain is 21.010 dB at ss_bcs_m40, against at least 12 dB. The
greatest NF is 3.312 dB at ss_wcs_85, against at most 4.5 dB. Three of the
six 85 C corners, tt_85, ss_wcs_85 and sf_85, miss the 3 dB stretch row,
while ff_bcs_85, fs_85 and ff_wcs_85 meet it. S12 is -41.099 dB at worst,
at ff_wcs_85.

S11 meets the -9 dB row at all 13 corners. The table below gives it under
both loads, each as the worst in the band and its frequency in GHz, from
the post script's output of the same run.

.. list-table:: S11 under both loads, schematic
   :header-rows: 1

   * - Corner
     - Port on OUT (dB)
     - In use (dB)
     - ``s11_db`` (dB)
   * - tt_27
     - -16.745 at 2.400
     - -17.286 at 2.480
     - -16.745 at 2.400
   * - tt_m40
     - -16.142 at 2.480
     - -14.602 at 2.480
     - -14.602 at 2.480
   * - tt_85
     - -14.605 at 2.400
     - -17.138 at 2.400
     - -14.605 at 2.400
   * - ss_wcs_m40
     - -13.325 at 2.480
     - -12.605 at 2.480
     - -12.605 at 2.480
   * - ss_wcs_85
     - -17.954 at 2.400
     - -16.731 at 2.480
     - -16.731 at 2.480
   * - ff_bcs_m40
     - -17.285 at 2.400
     - -16.026 at 2.480
     - -16.026 at 2.480
   * - ff_bcs_85
     - -12.515 at 2.400
     - -14.633 at 2.400
     - -12.515 at 2.400
   * - sf_m40
     - -16.824 at 2.480
     - -15.320 at 2.480
     - -15.320 at 2.480
   * - sf_85
     - -13.936 at 2.400
     - -16.038 at 2.400
     - -13.936 at 2.400
   * - fs_m40
     - -15.125 at 2.480
     - -13.644 at 2.480
     - -13.644 at 2.480
   * - fs_85
     - -15.615 at 2.400
     - -17.640 at 2.480
     - -15.615 at 2.400
   * - ss_bcs_m40
     - -14.148 at 2.400
     - -15.302 at 2.400
     - -14.148 at 2.400
   * - ff_wcs_85
     - -14.906 at 2.480
     - -12.810 at 2.480
     - -12.810 at 2.480

The worst is -12.515 dB at ff_bcs_85 from the port, at the lower band
edge, where the tile in use reads -14.633 dB. The next are -12.605 dB at
ss_wcs_m40 in use at the upper edge, where the port reads -13.325 dB, and
-12.810 dB at ff_wcs_85 in use at the upper edge. The load in use moves
the best match 10 to 20 MHz lower than the port does (see the sweeps of
``make sensitivity`` below). It therefore costs 0.7 to 2.1 dB at the seven
corners whose match is worst at 2.48 GHz, which are the -40 C corners
other than ss_bcs_m40 together with ss_wcs_85 and ff_wcs_85. It helps by
0.5 to 2.5 dB at the six that are worst at 2.40 GHz, tt_27, tt_85,
ff_bcs_85, sf_85, fs_85 and ss_bcs_m40. The sizer counts the 3.45 fF that
the bias cell puts at the M1 gate and both loads on OUT, and it chooses Lg
and Ls for the least worst S11 over the band, the 13 corners and the two
loads, with Re(Zin) at tt_27 and 2.44 GHz held within 5 ohm of 50 ohm (see
"The sizer", section "Sizing for the worst corner"). The match is
therefore centred on the band.

.. list-table:: Gain under mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Row and corner
     - Mean
     - Sigma
     - Worst sample
   * - ``gain_mc`` at tt_27
     - 21.702 dB
     - 0.265 dB
     - 21.188 dB (sample 1)
   * - ``gain_mc_slow`` at ss_wcs_85
     - 21.263 dB
     - 0.273 dB
     - 20.730 dB (sample 1)

The mean and sigma are those of the 30 values of each row in the
``spec/values.csv`` of the same sign-off run, with the sigma of a sample
(divided by 29).

What moves the worst corners
----------------------------

``make sensitivity`` (``benches/lna24/sensitivity.py``) reads the
``values.csv`` of the last sign-off run and takes from it the two worst
corners of S11, the corner of least gain and the corner of greatest NF.
S11 takes two because its two worst corners lie at opposite band edges
and within 0.1 dB of each other, so a change that helps one can leave the
other the worst. For the sign-off run of the present sizing the script
took ff_bcs_85 and ss_wcs_m40 for S11, ss_bcs_m40 for the gain and
ss_wcs_85 for the NF. It runs each corner again with our own ngspice
runs, once as listed and once with each of the process, resistor,
capacitor and temperature settings put back to typical, and it runs each
bench once at tt_27. It sweeps 2.30 to 2.60 GHz on the same 5 MHz grid,
so that the frequency of the best match shows, and writes
``doc/bench_sensitivity.csv``. Its runs as listed give the same worst
figures as signoff, within the 0.001 dB by which the post script rounds
toward the worse end.

.. list-table:: Worst figure with one setting put back to typical
   :header-rows: 1

   * - Row and corner
     - As listed
     - Process tt
     - Resistors typ
     - Capacitors typ
     - 27 C
   * - S11 at ff_bcs_85
     - -12.515
     - -11.195
     - -12.108
     - -15.645
     - -14.091
   * - S11 at ss_wcs_m40
     - -12.606
     - -11.640
     - -12.232
     - -16.834
     - -14.898
   * - Gain at ss_bcs_m40
     - 21.010
     - 21.406
     - 21.280
     - 20.783
     - 21.108
   * - NF at ss_wcs_85
     - 3.311
     - 3.064
     - 3.253
     - 3.405
     - 2.949

The S11 rows are ``s11_db``, the worse of the two loads, and the
frequencies of the best match below are those of ``s11_db`` on the 5 MHz
grid. The capacitor corner moves S11 most. At ff_bcs_85 the bcs
``cap_cmim`` lowers Cex and Cdc by 10 percent, and the best match lies
high, at 2.465 GHz, so the lower band edge is the worst. At ss_wcs_m40 the
wcs ``cap_cmim`` raises them by 10 percent, and the best match lies low,
at 2.400 GHz, so the upper edge is the worst. With typical capacitors the
best match returns to 2.430 GHz at both corners, and S11 improves by 3.1
and 4.2 dB. The best match also rises with temperature. At ss_wcs_m40 it
moves from 2.400 to 2.420 GHz when the corner is run at 27 C, which gains
2.3 dB, and at ff_bcs_85 it falls from 2.465 to 2.450 GHz, which gains
1.6 dB. The process works against the capacitors at both corners. With the
typical process the best match moves on to 2.480 GHz at ff_bcs_85 and to
2.390 GHz at ss_wcs_m40, and S11 is 1.3 and 1.0 dB worse. At tt_27 the
port's best match sits at 2.450 GHz and the in-use one at 2.435 GHz. At
the design frequency the port reads -28.348 dB and the tile in use
-25.747 dB, and the committed Touchstone view of the full form below has
its best S11, -31.142 dB, at 2.45 GHz on its 10 MHz grid.

The gain is least at 2.48 GHz at every corner. At ss_bcs_m40 the slow
process costs 0.40 dB and the cold 0.10 dB. The bcs resistors cost
0.27 dB, because they lower Rload, while the bcs capacitors help by
0.23 dB. Note that the least gain does not fall at the least current.
The supply current at ss_bcs_m40 is 302.7 uA in the sign-off run, above
the 256.0 uA of ss_wcs_m40, whose gain of 21.029 dB lies only 0.019 dB
higher (see "Bias of the lna24 tile", section "Supply current over the
corners").

Temperature sets the NF. At ss_wcs_85 it falls by 0.36 dB at 27 C and by
0.25 dB with the typical process, and in both runs the worst moves from
2.40 to 2.48 GHz. The typical resistors lower it by 0.06 dB, and the
typical capacitors raise it by 0.09 dB.

Against the sizer
-----------------

At tt_27 and 2.44 GHz the runs of ``make sensitivity`` on the sign-off
run of the present sizing, in the ``design_value`` column of
``doc/bench_sensitivity.csv``, give the following against the prediction
in ``sizing/lna24.toml``.

.. list-table:: tt_27 at 2.44 GHz
   :header-rows: 1

   * - Figure
     - Bench
     - Sizer
     - Difference
   * - Voltage gain
     - 21.994 dB
     - 22.000 dB
     - -0.006 dB
   * - Tile NF
     - 2.692 dB
     - 2.707 dB
     - -0.014 dB
   * - S11, port on OUT
     - -28.348 dB
     - -28.894 dB from Zin = 51.98 - j3.08 ohm
     - +0.546 dB
   * - S11 in use
     - -25.747 dB
     - -28.894 dB from the same Zin
     - +3.147 dB

The differences are taken before rounding. The sizer's Zin takes OUT at
AC ground, so it stands for neither load exactly. It lies 0.9 ohm from
the Zin of 52.79 - j2.77 ohm that the band test finds with the port on
OUT, and 5.7 ohm from the 55.19 + j1.60 ohm of the tile in use, which is
why the in-use case differs by 3 dB while the port case differs by
0.5 dB.

The tile's core current at tt_27 is 318.7 uA in ``sitvane bias`` on the
present sizing (``sitvane/data/bias_corners.csv``), where the sizer
expects 316.4 uA (see "Bias of the lna24 tile", section "Reference branch
and mirror ratio"). The sizer sets Rload from Eq. 2 scaled by the
delivery factor, while the corner prediction takes the network's own
transconductance. In a run of
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_corner_proof.py``
on the present sizing, the corner prediction gives 21.777 dB as the least
gain at tt_27, against 21.769 dB in the sign-off run. The corner
prediction and its proof against these benches are in "The sizer",
sections "The corner prediction" and "Corner proof".

Stability
---------

An LNA that oscillates meets none of its rows, and the band rows say
nothing about the frequencies outside the band. The stability bench
therefore runs a two-port ``sp`` of the tile from 0.1 to 20 GHz at every
corner. It holds the same tile, external inductors, pad capacitors,
100 fF load and ports as the first half of the sparam bench, with port 1
ahead of Lg and port 2 on OUT behind the 1 nF DC block.
``tests/test_stability.py`` fails when the element lines of the two decks
differ.

``benches/lna24/stability.py`` computes at each frequency the geometric
stability factor and Rollet's factor,

.. code-block:: text

   mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)
   K  = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|)
   D  = S11 S22 - S12 S21

and prints the least of each with its frequency. A mu above 1 alone
proves the tile unconditionally stable, while K above 1 also needs ``|D|``
below 1. The row ``stability`` in ``signoff/lna24.toml`` therefore holds
the least mu to at least 1 at every corner, and ``stability_k`` records the
least K with no limit. Both are judged on the schematic until the tile is
drawn, and on its extraction after that.

The script prints mu and K to 0.0001, rounded down, so that a mu of
0.99996 prints as 0.9999 and fails. It fails the run when the raw file or
a vector is missing, when a value is not finite, when ``|S12 S21|`` is
zero, when the sweep does not reach both 0.1 and 20 GHz, or when a step
is coarser than 1/3000 decade. ngspice's ``dec`` sweep ends one point past
20 GHz, and the script leaves that point out.

The step of the sweep is set by the sharpest resonance that the bench can
hold, the self-resonance of an external inductor with its 50 fF shunt
capacitance. The model fixes the series resistance at the design
frequency f0, so at its own resonance f_r an inductor has Q = Q(L) f_r /
f0 and a half-power width of 1 / (Q ln 10) decade. The committed Ls of
1.947 nH resonates at 16.13 GHz with a Q of 258, a width of 0.0017 decade.
Lg and the load inductor resonate near 5.7 and 5.4 GHz with a Q of 75 and
68. For any inductor of the model that resonates inside the sweep, Q is
at most 40 times 20 / 2.44, or 328, a width of 0.0013 decade. At 3000
points per decade the step is 0.00033 decade, so that narrowest resonance
spans about four steps and the committed Ls five. A dip narrower than a decade
cannot be stepped over.

``test_halved_step_moves_neither_figure`` runs the bench at ss_wcs_m40,
the corner of the least mu, at 3000 and at 6000 points per decade. In the
pytest run named under "Checks of the measurement", both steps gave
mu = 1.0715 at 19.9986 GHz and K = 13.3588 at 0.6988 GHz, so halving the
step moved neither figure in the fourth decimal, where the test allows
0.01. The test prints to the nearest 0.0001, while the post script rounds
down, so the sign-off run reads 1.0714 and 13.3587 at this corner.

.. list-table:: Checks in ``tests/test_stability.py``
   :header-rows: 1

   * - Case
     - Measured
     - Expected
   * - S11 = 0.6j, S21 = 2, S12 = 0.05j, S22 = 0.5
     - mu = 4/3, K = 2.15
     - the hand calculation in the test, within 1e-12. With S11 and S22
       swapped the same formula gives mu = 1.25, so a swap cannot pass.
   * - Matched T attenuator with S21 = S12 = 0.995, in ngspice
     - mu 1.010076, K 1.000050
     - 1 / a^2 and (1 + a^4) / (2 a^2), within 1e-9, so mu lies just above 1
   * - Matched T network of negative resistors with S21 = S12 = 1.005, in
       ngspice
     - mu 0.990075, K 1.000050
     - the same closed forms, so mu lies just below 1 while K stays above 1
   * - Two dips of unequal depth in mu and K, in both orders
     - the deeper dip
     - its value and frequency, whichever comes first
   * - A mu of 0.99996 and of 1.00004
     - 0.9999 and 1.0000
     - rounded down

The two T networks are in ``tests/cases/stability/`` and run with the
bench's own sweep and write lines. The measured figures are those of the
same pytest run. The same file checks damaged runs, which must
fail: a NaN or infinite parameter, a missing vector, vectors of unequal
length, a scale other than frequency, no reverse path, a sweep that stops
short of 20 GHz or starts above 0.1 GHz, a step of 1/2999 decade, a
frequency that does not increase, a missing run folder or raw file, and a
truncated raw file.

.. list-table:: Least stability factors from 0.1 to 20 GHz, schematic
   :header-rows: 1

   * - Corner
     - Least mu
     - At (GHz)
     - Least K
     - At (GHz)
   * - tt_27
     - 1.0787
     - 19.999
     - 8.8502
     - 0.706
   * - tt_m40
     - 1.0770
     - 19.999
     - 10.8244
     - 0.692
   * - tt_85
     - 1.0799
     - 19.999
     - 7.7615
     - 0.721
   * - ss_wcs_m40
     - 1.0714
     - 19.999
     - 13.3587
     - 0.699
   * - ss_wcs_85
     - 1.0743
     - 19.999
     - 9.3979
     - 0.724
   * - ff_bcs_m40
     - 1.0828
     - 19.999
     - 9.7194
     - 0.690
   * - ff_bcs_85
     - 1.0856
     - 19.999
     - 7.0871
     - 0.724
   * - sf_m40
     - 1.0768
     - 19.999
     - 11.9816
     - 0.693
   * - sf_85
     - 1.0798
     - 19.999
     - 8.5287
     - 0.723
   * - fs_m40
     - 1.0769
     - 19.999
     - 10.1463
     - 0.690
   * - fs_85
     - 1.0798
     - 19.999
     - 7.3031
     - 0.718
   * - ss_bcs_m40
     - 1.0827
     - 19.999
     - 13.4349
     - 0.697
   * - ff_wcs_85
     - 1.0745
     - 19.999
     - 6.8213
     - 0.716

The figures come from the post script's output in the sign-off run of
the present sizing on the schematic, items ``stability/schematic`` and
``stability_k``. The schematic is unconditionally stable at every corner.
The least mu is 1.0714 at ss_wcs_m40, and at every corner it lies at the
top of the sweep and still falls there, so the bench says nothing about
frequencies above 20 GHz. The tile is close to one-way. In the raw files
of that run at tt_27, ss_wcs_m40, ff_bcs_85 and ff_wcs_85, ``|S12 S21|``
stays below 0.012 and mu lies within 2.4 percent below ``1/|S22|``, while
``|S22|`` rises from 0.71 at 0.1 GHz to between 0.918 and 0.933 at
20 GHz. The margin is therefore set by the loss of the output network. K
is least near 0.7 GHz at every corner, 6.8213 at ff_wcs_85 at worst.

The full form
-------------

``make sparams`` runs the sparam bench at tt_27 from 1 to 4 GHz in 10 MHz
steps and writes ``views/lna24_schematic.s2p`` with scikit-rf, in dB and
angle with 50 ohm ports. It also runs the noise bench over the same sweep
and draws S11, S21 and NF over frequency with the band shaded, and S11 on
a Smith chart, into ``build/sparams/``. ``make build`` writes the same
Touchstone file to ``build/views/``, and signoff's ``rebuilt`` check fails
when the committed view is stale. Any change to the cells or to
``sizing/lna24_external.sp`` therefore needs ``make sparams`` and a commit
of the view.
