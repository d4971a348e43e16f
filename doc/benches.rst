Small-signal benches of lna24
=============================

Three benches measure the small-signal rows of the specification on the
tile ``lna24``: ``sparam`` for S11, S21 and S12, ``gain`` for the voltage
gain and ``noise`` for the noise figure. signoff runs each of them at all
13 corners, and the gain bench also in 30 fixed-seed mismatch samples at
tt_27 and at ss_wcs_85. The tile has no layout yet, so every figure below
is of the schematic.

The benches
-----------

Each bench is a plain ngspice deck in ``benches/lna24/``. It instantiates
``lna24`` with PD low and feeds it from ``{vdd}``. Lg, Ls and the load
inductor are instances of ``external_inductor`` from
``models/inductor.lib``, at the values that ``sitvane size`` writes to
``sizing/lna24_external.sp``. OUT carries the 100 fF of the next stage.
The signal comes from a 50 ohm source or port ahead of Lg.

.. list-table:: Benches and figures
   :header-rows: 1

   * - Bench
     - Figures
     - Analysis
   * - ``sparam``
     - ``s11_db``, ``s21_db``, ``s12_db``
     - ``sp`` with port 1 ahead of Lg and port 2 on OUT behind a 1 nF DC
       block, both 50 ohm
   * - ``gain``
     - ``gain_db``
     - AC, v(OUT) over the incident voltage, which is half of the source
       EMF. OUT sees only the 100 fF, the load inductor and the tile.
   * - ``noise``
     - ``nf_db``
     - ``noise`` on v(OUT), referred to the source EMF, with NF =
       10 log10(inoise squared / (4 k 290 K 50 ohm))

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
frequency, for example ``s11_db = -12.120`` and ``s11_freq_ghz = 2.4800``
at tt_27. The worst is the greatest S11, S12 and NF and the least S21 and
gain. The script fails the run when the raw file or a vector is missing,
when a value is not finite or is zero, when the sweep does not reach both
band edges, or when a step inside the band is coarser than 5 MHz.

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
   * - S11 of the tile at tt_27 and 2.44 GHz
     - -21.201 dB from ``sp``
     - -21.201 dB from Zin = 49.62 + j8.70 ohm in an AC run of the same
       netlist, within 0.1 dB
   * - Gain of the tile at tt_27 and 2.44 GHz
     - 21.523 dB
     - 22.000 dB predicted by the sizer, within 1 dB

The same file checks damaged raw files, a 5.01 MHz step, a sweep that
stops 10 kHz short of 2.48 GHz and one that starts 10 kHz above 2.40 GHz,
each of which must fail.

Results over the corners
------------------------

The figures below come from ``make signoff`` (``signoff run
signoff/lna24.toml``) on the schematic, in the items ``gain/schematic``,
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
     - 21.076 at 2.480
     - 2.812 at 2.480
     - -12.120 at 2.480
     - -42.713 at 2.415
     - 2.280 at 2.480
   * - tt_m40
     - 20.711 at 2.480
     - 2.395 at 2.480
     - -9.836 at 2.480
     - -44.428 at 2.400
     - 1.822 at 2.480
   * - tt_85
     - 21.183 at 2.480
     - 3.203 at 2.400
     - -14.204 at 2.480
     - -41.495 at 2.430
     - 2.441 at 2.480
   * - ss_wcs_m40
     - 20.224 at 2.480
     - 2.573 at 2.480
     - -8.909 at 2.480
     - -45.776 at 2.400
     - 0.702 at 2.480
   * - ss_wcs_85
     - 20.574 at 2.480
     - 3.399 at 2.480
     - -12.592 at 2.480
     - -42.568 at 2.415
     - 1.186 at 2.480
   * - ff_bcs_m40
     - 21.451 at 2.480
     - 2.194 at 2.480
     - -10.488 at 2.480
     - -44.125 at 2.400
     - 3.210 at 2.480
   * - ff_bcs_85
     - 21.816 at 2.480
     - 3.023 at 2.400
     - -15.514 at 2.480
     - -41.251 at 2.435
     - 3.726 at 2.480
   * - sf_m40
     - 20.547 at 2.480
     - 2.439 at 2.480
     - -10.279 at 2.480
     - -45.107 at 2.400
     - 1.625 at 2.480
   * - sf_85
     - 20.909 at 2.480
     - 3.301 at 2.400
     - -15.149 at 2.480
     - -42.041 at 2.430
     - 2.125 at 2.480
   * - fs_m40
     - 21.027 at 2.480
     - 2.322 at 2.480
     - -9.218 at 2.480
     - -44.206 at 2.400
     - 2.160 at 2.480
   * - fs_85
     - 21.505 at 2.480
     - 3.095 at 2.400
     - -13.062 at 2.480
     - -41.292 at 2.420
     - 2.791 at 2.480
   * - ss_bcs_m40
     - 20.460 at 2.480
     - 2.434 at 2.400
     - -13.439 at 2.480
     - -45.908 at 2.420
     - 2.117 at 2.480
   * - ff_wcs_85
     - 21.765 at 2.480
     - 3.047 at 2.480
     - -9.789 at 2.480
     - -41.025 at 2.400
     - 2.525 at 2.480

The least gain is 20.224 dB at ss_wcs_m40, against at least 12 dB. The
greatest NF is 3.399 dB at ss_wcs_85, against at most 4.5 dB, and all six
85 C corners miss the 3 dB stretch row. S12 is -41.025 dB at worst, at
ff_wcs_85. S11 misses the -9 dB row at ss_wcs_m40, with -8.909 dB at the
upper band edge, and ff_wcs_85 passes with -9.789 dB. The miss stays in
``signoff/pending``. Lg and Ls are sized at tt_27 only, and sizing for the
corners is the next step of the sizer, so the design is not tuned here.

.. list-table:: Gain under mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Row and corner
     - Mean
     - Sigma
     - Worst sample
   * - ``gain_mc`` at tt_27
     - 21.131 dB
     - 0.303 dB
     - 20.244 dB (sample 7)
   * - ``gain_mc_slow`` at ss_wcs_85
     - 20.628 dB
     - 0.307 dB
     - 19.728 dB (sample 7)

The mean and sigma are those of the 30 values of each row in the run's
``spec/values.csv``, with the sigma of a sample (divided by 29).

What moves the worst corners
----------------------------

``make sensitivity`` (``benches/lna24/sensitivity.py``) runs the worst
corner of each row again with our own ngspice runs, once as listed and
once with each of the process, resistor, capacitor and temperature
settings put back to typical. It sweeps 2.30 to 2.60 GHz on the same 5 MHz
grid, so that the frequency of the best match shows, and writes
``doc/bench_sensitivity.csv``. Its runs as listed give the same worst
figures as signoff.

.. list-table:: Worst figure with one setting put back to typical
   :header-rows: 1

   * - Row and corner
     - As listed
     - Process tt
     - Resistors typ
     - Capacitors typ
     - 27 C
   * - S11 at ss_wcs_m40
     - -8.909
     - -8.209
     - -8.621
     - -11.200
     - -10.859
   * - S11 at ff_wcs_85
     - -9.789
     - -11.242
     - -9.477
     - -12.571
     - -8.666
   * - Gain at ss_wcs_m40
     - 20.224
     - 20.563
     - 20.004
     - 20.580
     - 20.494
   * - NF at ss_wcs_85
     - 3.399
     - 3.219
     - 3.364
     - 3.473
     - 3.024

The capacitor corner moves S11 most. The wcs ``cap_cmim`` raises Cex and
Cdc, which pulls the best match down to 2.385 GHz at ss_wcs_m40 and
2.400 GHz at ff_wcs_85, so the upper band edge is the worst. With
typical capacitors the best match returns to 2.410 and 2.425 GHz and
both corners pass by 2.2 dB or more. The best match also rises with
temperature. At ss_wcs_m40 it moves from 2.385 to 2.410 GHz when the
corner is run at 27 C, and at ff_wcs_85 it falls from 2.400 to
2.385 GHz. These frequencies are points of the 5 MHz grid. At tt_27 the
best match already sits at 2.420 GHz, 20 MHz below the design frequency,
because the search leaves out the 3.45 fF that the bias cell puts at the
M1 gate (``doc/sizer.rst``). That is why the upper edge is the worst
point of S11 at most corners.

The gain is least at 2.48 GHz at every corner. At ss_wcs_m40 the
capacitor corner costs 0.36 dB and the slow process 0.34 dB, while the
wcs resistors help by 0.22 dB, because they raise Rload. The supply
current is also least at that corner, 275.2 uA (``doc/bias.rst``).

Temperature sets the NF. At ss_wcs_85 it falls by 0.38 dB at 27 C and by
0.18 dB with the typical process, and the passives move it by less than
0.08 dB.

Against the sizer
-----------------

At tt_27 and 2.44 GHz the runs of ``make sensitivity`` give the following
against the prediction in ``sizing/lna24.toml``.

.. list-table:: tt_27 at 2.44 GHz
   :header-rows: 1

   * - Figure
     - Bench
     - Sizer
     - Difference
   * - Voltage gain
     - 21.524 dB
     - 22.000 dB
     - -0.476 dB
   * - Tile NF
     - 2.778 dB
     - 2.761 dB
     - +0.017 dB
   * - S11
     - -21.201 dB
     - matched, Zin = 50 ohm
     -

The tile's core current at tt_27 is 321.9 uA in the bias study, where the
sizer expects 320.7 uA (``doc/bias.rst``), so the current no longer
explains the gain shortfall. The sizer sets Rload from Eq. 2 scaled by
the delivery factor, while the corner prediction, which takes the
network's own transconductance, gives 21.288 dB as the least gain at
tt_27 against 21.076 dB on the bench. The corner prediction and its
proof against these benches are in ``doc/sizer.rst``.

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
