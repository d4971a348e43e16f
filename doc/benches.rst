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
frequency, for example ``s11_db = -16.940`` and ``s11_freq_ghz = 2.4000``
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
     - -33.471 dB from ``sp``
     - -33.471 dB from Zin = 52.12 - j0.44 ohm in an AC run of the same
       netlist, within 0.1 dB
   * - Gain of the tile at tt_27 and 2.44 GHz
     - 21.839 dB
     - 22.000 dB predicted by the sizer, within 1 dB

The measured figures are those that a ``make test`` run of the present
sizing printed.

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
     - 21.567 at 2.480
     - 2.737 at 2.400
     - -16.940 at 2.400
     - -44.433 at 2.435
     - 1.001 at 2.480
   * - tt_m40
     - 21.342 at 2.480
     - 2.295 at 2.480
     - -14.309 at 2.480
     - -46.108 at 2.415
     - 0.710 at 2.480
   * - tt_85
     - 21.607 at 2.480
     - 3.127 at 2.400
     - -14.750 at 2.400
     - -43.227 at 2.445
     - 1.075 at 2.480
   * - ss_wcs_m40
     - 20.844 at 2.480
     - 2.501 at 2.480
     - -11.166 at 2.480
     - -47.433 at 2.400
     - -0.437 at 2.480
   * - ss_wcs_85
     - 21.024 at 2.480
     - 3.324 at 2.480
     - -14.662 at 2.480
     - -44.279 at 2.420
     - -0.161 at 2.480
   * - ff_bcs_m40
     - 22.016 at 2.480
     - 2.118 at 2.400
     - -15.814 at 2.400
     - -45.854 at 2.440
     - 2.045 at 2.480
   * - ff_bcs_85
     - 22.153 at 2.480
     - 2.977 at 2.400
     - -11.749 at 2.400
     - -43.012 at 2.470
     - 2.279 at 2.480
   * - sf_m40
     - 21.173 at 2.480
     - 2.343 at 2.480
     - -14.831 at 2.480
     - -46.767 at 2.415
     - 0.511 at 2.480
   * - sf_85
     - 21.345 at 2.480
     - 3.228 at 2.400
     - -14.121 at 2.400
     - -43.739 at 2.450
     - 0.778 at 2.480
   * - fs_m40
     - 21.660 at 2.480
     - 2.215 at 2.480
     - -13.569 at 2.480
     - -45.916 at 2.410
     - 1.044 at 2.480
   * - fs_85
     - 21.922 at 2.480
     - 3.015 at 2.400
     - -15.727 at 2.400
     - -43.066 at 2.440
     - 1.411 at 2.480
   * - ss_bcs_m40
     - 21.006 at 2.480
     - 2.414 at 2.400
     - -13.100 at 2.400
     - -47.508 at 2.455
     - 0.955 at 2.480
   * - ff_wcs_85
     - 22.182 at 2.480
     - 2.946 at 2.480
     - -12.385 at 2.480
     - -42.891 at 2.400
     - 1.119 at 2.480

The least gain is 20.844 dB at ss_wcs_m40, against at least 12 dB. The
greatest NF is 3.324 dB at ss_wcs_85, against at most 4.5 dB. Four of the
six 85 C corners miss the 3 dB stretch row, while ff_bcs_85 and ff_wcs_85
meet it. S12 is -42.891 dB at worst, at ff_wcs_85.

S11 meets the -9 dB row at all 13 corners. The worst is -11.166 dB at
ss_wcs_m40 at the upper band edge, and the next is -11.749 dB at
ff_bcs_85 at the lower edge. The sizer counts the 3.45 fF that the bias
cell puts at the M1 gate, and it chooses Lg and Ls for the least worst
S11 over the band and the 13 corners, with Re(Zin) at tt_27 and 2.44 GHz
held within 5 ohm of 50 ohm (see "The sizer", section "Sizing for the
worst corner"). The match is therefore centred on the band. S11 is worst
at 2.48 GHz at the wcs corners and the other -40 C corners, and at
2.40 GHz at tt_27, the bcs corners and the other 85 C corners.

.. list-table:: Gain under mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Row and corner
     - Mean
     - Sigma
     - Worst sample
   * - ``gain_mc`` at tt_27
     - 21.556 dB
     - 0.266 dB
     - 20.784 dB (sample 7)
   * - ``gain_mc_slow`` at ss_wcs_85
     - 21.011 dB
     - 0.267 dB
     - 20.232 dB (sample 7)

The mean and sigma are those of the 30 values of each row in the run's
``spec/values.csv``, with the sigma of a sample (divided by 29).

What moves the worst corners
----------------------------

``make sensitivity`` (``benches/lna24/sensitivity.py``) runs the worst
corner of each row again with our own ngspice runs, and for S11 also
ff_wcs_85, the next worst at the upper band edge. It runs each corner
once as listed and once with each of the process, resistor, capacitor
and temperature settings put back to typical. It sweeps 2.30 to
2.60 GHz on the same 5 MHz grid, so that the frequency of the best match
shows, and writes ``doc/bench_sensitivity.csv``. Its runs as listed give
the same worst figures as signoff.

.. list-table:: Worst figure with one setting put back to typical
   :header-rows: 1

   * - Row and corner
     - As listed
     - Process tt
     - Resistors typ
     - Capacitors typ
     - 27 C
   * - S11 at ss_wcs_m40
     - -11.166
     - -10.565
     - -10.955
     - -15.925
     - -13.067
   * - S11 at ff_wcs_85
     - -12.385
     - -13.606
     - -12.134
     - -16.211
     - -11.242
   * - Gain at ss_wcs_m40
     - 20.844
     - 21.193
     - 20.579
     - 21.249
     - 21.000
   * - NF at ss_wcs_85
     - 3.324
     - 3.132
     - 3.291
     - 3.397
     - 2.951

The capacitor corner moves S11 most. The wcs ``cap_cmim`` raises Cex and
Cdc, which pulls the best match down to 2.395 GHz at ss_wcs_m40 and
2.410 GHz at ff_wcs_85, so the upper band edge is the worst. With
typical capacitors the best match returns to 2.435 and 2.445 GHz, and
S11 improves by 4.8 and 3.8 dB. The best match also rises with
temperature. At ss_wcs_m40 it moves from 2.395 to 2.415 GHz when the
corner is run at 27 C, and at ff_wcs_85 it falls from 2.410 to
2.395 GHz. These frequencies are points of the 5 MHz grid. At tt_27 the
best match sits at 2.440 GHz, the design frequency, with -33.471 dB, and
the Touchstone view of the full form below puts it at the same point of
its 10 MHz grid.

The gain is least at 2.48 GHz at every corner. At ss_wcs_m40 the
capacitor corner costs 0.41 dB and the slow process 0.35 dB, while the
wcs resistors help by 0.27 dB, because they raise Rload. The supply
current is also least at that corner, 264.7 uA (see "Bias of the lna24
tile", section "Supply current over the corners").

Temperature sets the NF. At ss_wcs_85 it falls by 0.37 dB at 27 C and by
0.19 dB with the typical process, and the passives move it by less than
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
     - 21.839 dB
     - 22.000 dB
     - -0.161 dB
   * - Tile NF
     - 2.697 dB
     - 2.681 dB
     - +0.016 dB
   * - S11
     - -33.471 dB
     - -33.117 dB from Zin = 51.47 - j1.69 ohm
     - -0.353 dB

The tile's core current at tt_27 is 307.2 uA in the bias study, where the
sizer expects 306.1 uA (see "Bias of the lna24 tile", section "Reference
branch and mirror ratio"), so the current does not explain the gain
shortfall. The sizer sets Rload from Eq. 2 scaled by the delivery factor,
while the corner prediction, which takes the network's own
transconductance, gives 21.740 dB as the least gain at tt_27 against
21.567 dB on the bench. The corner prediction and its proof against these
benches are in "The sizer", sections "The corner prediction" and "Corner
proof".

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
