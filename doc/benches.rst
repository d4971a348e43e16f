Small-signal benches of lna24
=============================

Four benches measure the small-signal rows of the tile ``lna24``:
``sparam`` for S11, S21 and S12, ``gain`` for the voltage gain, ``noise``
for the noise figure and ``stability`` for the stability factors from 0.1
to 20 GHz. signoff runs each of them at all 13 corners, and the gain bench also in 30 fixed-seed mismatch samples at
tt_27 and at ss_wcs_85. The tile has no layout yet, so every figure below
is of the schematic. With the drawn core extracted, S11 misses the row at
tt_27 and at most corners at the present Lg and Ls, which are centred on
the schematic.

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
sizing, S12 is only about -42.8 dB, but S22 is about -0.77 dB at tt_27, so
the reflection at RFIN moves with the load on OUT. A network analyser sees
the tile with its 50 ohm port on OUT, while the antenna sees it with OUT
loaded as in use, and both conditions are real. The sparam bench therefore
measures S11 under both loads. ``s11_port_db`` is S11 of the tile with
port 2 on OUT, and ``s11_use_db`` is S33 of the second tile. ``s11_db``,
which signoff holds to the row, takes the worse of the two at each
frequency before it picks the worst in the band. At tt_27 in the same run
the port reads -16.062 dB at 2.40 GHz and the tile in use -16.795 dB at
2.48 GHz, so ``s11_db`` is -16.062 dB.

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
frequency, for example ``s11_db = -16.062`` and ``s11_freq_ghz = 2.4000``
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
     - -26.071 dB from ``sp``
     - -26.071 dB from Zin = 50.38 - j4.98 ohm in an AC run of the same
       netlist, within 0.1 dB
   * - S11 of the tile at tt_27 and 2.44 GHz, in use
     - 0.0466 + j0.0376 from ``sp``
     - 0.0466 + j0.0376 from Zin = 54.72 + j4.13 ohm in an AC run of the
       gain bench, within 0.001. The port case reads 0.0063 - j0.0493 and
       the tile without the 100 fF -0.0246 - j0.0122, each more than ten
       times the tolerance away.
   * - Two S11 vectors, each the worse at one band edge, in both orders
     - -11.8 dB at 2.40 GHz
     - the vector that is worse there, whichever load it belongs to, and
       not -12.2 dB at 2.48 GHz of the other
   * - Gain of the tile at tt_27 and 2.44 GHz
     - 28.490 dB
     - 28.500 dB predicted by the sizer, within 1 dB

The measured figures are those that a full pytest run of the present
sizing printed for ``tests/test_band.py`` and ``tests/test_stability.py``.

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
     - 28.213 at 2.480
     - 2.365 at 2.400
     - -16.062 at 2.400
     - -42.841 at 2.445
     - 0.897 at 2.480
   * - tt_m40
     - 28.029 at 2.480
     - 1.988 at 2.400
     - -15.034 at 2.480
     - -44.456 at 2.425
     - 0.551 at 2.480
   * - tt_85
     - 28.207 at 2.480
     - 2.687 at 2.400
     - -14.290 at 2.400
     - -41.668 at 2.460
     - 1.013 at 2.480
   * - ss_wcs_m40
     - 27.634 at 2.480
     - 2.152 at 2.480
     - -12.721 at 2.480
     - -45.934 at 2.400
     - -0.594 at 2.480
   * - ss_wcs_85
     - 27.721 at 2.480
     - 2.858 at 2.400
     - -15.553 at 2.480
     - -42.875 at 2.430
     - -0.221 at 2.480
   * - ff_bcs_m40
     - 28.654 at 2.480
     - 1.832 at 2.400
     - -15.407 at 2.400
     - -44.067 at 2.450
     - 1.872 at 2.480
   * - ff_bcs_85
     - 28.715 at 2.480
     - 2.545 at 2.400
     - -11.742 at 2.400
     - -41.283 at 2.480
     - 2.198 at 2.480
   * - sf_m40
     - 27.885 at 2.480
     - 2.046 at 2.400
     - -15.888 at 2.480
     - -45.152 at 2.425
     - 0.316 at 2.480
   * - sf_85
     - 27.988 at 2.480
     - 2.785 at 2.400
     - -13.710 at 2.400
     - -42.210 at 2.465
     - 0.688 at 2.480
   * - fs_m40
     - 28.338 at 2.480
     - 1.902 at 2.400
     - -14.011 at 2.480
     - -44.234 at 2.415
     - 0.910 at 2.480
   * - fs_85
     - 28.491 at 2.480
     - 2.585 at 2.400
     - -15.161 at 2.400
     - -41.465 at 2.455
     - 1.363 at 2.480
   * - ss_bcs_m40
     - 27.721 at 2.480
     - 2.119 at 2.400
     - -12.994 at 2.400
     - -45.854 at 2.470
     - 0.689 at 2.480
   * - ff_wcs_85
     - 28.711 at 2.480
     - 2.470 at 2.480
     - -11.939 at 2.480
     - -41.328 at 2.410
     - 1.141 at 2.480

The least gain is 27.634 dB at ss_wcs_m40, against at least 12 dB. The
sizer sets the tile gain to 28.5 dB at tt_27 and 2.44 GHz, the highest
that keeps the largest terminal voltage of M1 and M2 in the compression
bench within its design margin of the model card's limit (see "The sizer",
section "The tile gain", and "Large-signal benches of lna24"). The
greatest NF is 2.858 dB at ss_wcs_85, against at most 4.5 dB, so the 3 dB
stretch row is met at all 13 corners. S12 is -41.283 dB at worst, at
ff_bcs_85.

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
     - -16.062 at 2.400
     - -16.795 at 2.480
     - -16.062 at 2.400
   * - tt_m40
     - -18.781 at 2.480
     - -15.034 at 2.480
     - -15.034 at 2.480
   * - tt_85
     - -14.290 at 2.400
     - -17.928 at 2.480
     - -14.290 at 2.400
   * - ss_wcs_m40
     - -14.135 at 2.480
     - -12.721 at 2.480
     - -12.721 at 2.480
   * - ss_wcs_85
     - -18.286 at 2.400
     - -15.553 at 2.480
     - -15.553 at 2.480
   * - ff_bcs_m40
     - -15.407 at 2.400
     - -16.676 at 2.480
     - -15.407 at 2.400
   * - ff_bcs_85
     - -11.742 at 2.400
     - -16.698 at 2.400
     - -11.742 at 2.400
   * - sf_m40
     - -19.080 at 2.400
     - -15.888 at 2.480
     - -15.888 at 2.480
   * - sf_85
     - -13.710 at 2.400
     - -19.125 at 2.400
     - -13.710 at 2.400
   * - fs_m40
     - -17.626 at 2.480
     - -14.011 at 2.480
     - -14.011 at 2.480
   * - fs_85
     - -15.161 at 2.400
     - -16.365 at 2.480
     - -15.161 at 2.400
   * - ss_bcs_m40
     - -12.994 at 2.400
     - -15.611 at 2.400
     - -12.994 at 2.400
   * - ff_wcs_85
     - -15.927 at 2.480
     - -11.939 at 2.480
     - -11.939 at 2.480

The worst is -11.742 dB at ff_bcs_85 from the port, at the lower band
edge, where the tile in use reads -16.698 dB. The next are -11.939 dB at
ff_wcs_85 in use at the upper edge, where the port reads -15.927 dB, and
-12.721 dB at ss_wcs_m40 in use at the upper edge. The load in use moves
the best match 40 to 55 MHz lower than the port does (see the sweeps of
``make sensitivity`` below). It therefore costs 1.4 to 4.0 dB at the six
corners whose match is worst at 2.48 GHz, which are the -40 C corners
other than ff_bcs_m40 and ss_bcs_m40 together with ss_wcs_85 and
ff_wcs_85. It helps by 0.7 to 5.4 dB at the seven that are worst at 2.40
GHz, tt_27, tt_85, ff_bcs_m40, ff_bcs_85, sf_85, fs_85 and ss_bcs_m40. The
sizer counts the 3.45 fF that the bias cell puts at the M1 gate and both
loads on OUT, and it chooses Lg and Ls for the least worst S11 over the
band, the 13 corners and the two loads, with Re(Zin) at tt_27 and 2.44 GHz
held within 5 ohm of 50 ohm (see "The sizer", section "Sizing for the
worst corner"). The match is therefore centred on the band.

.. list-table:: Gain under mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Row and corner
     - Mean
     - Sigma
     - Worst sample
   * - ``gain_mc`` at tt_27
     - 28.114 dB
     - 0.241 dB
     - 27.666 dB (sample 1)
   * - ``gain_mc_slow`` at ss_wcs_85
     - 27.614 dB
     - 0.246 dB
     - 27.155 dB (sample 1)

The mean and sigma are those of the 30 values of each row in the
``spec/values.csv`` of the same sign-off run, with the sigma of a sample
(divided by 29).

What moves the worst corners
----------------------------

``make sensitivity`` (``benches/lna24/sensitivity.py``) reads the
``values.csv`` of the last sign-off run and takes from it the two worst
corners of S11, the corner of least gain and the corner of greatest NF.
S11 takes two because its two worst corners lie at opposite band edges
and within 0.2 dB of each other, so a change that helps one can leave the
other the worst. For the sign-off run of the present sizing the script
took ff_bcs_85 and ff_wcs_85 for S11, ss_wcs_m40 for the gain and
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
     - -11.742
     - -10.654
     - -11.392
     - -14.693
     - -12.986
   * - S11 at ff_wcs_85
     - -11.939
     - -13.633
     - -11.737
     - -15.435
     - -11.382
   * - Gain at ss_wcs_m40
     - 27.634
     - 27.927
     - 27.422
     - 27.939
     - 27.746
   * - NF at ss_wcs_85
     - 2.857
     - 2.653
     - 2.796
     - 2.961
     - 2.522

The S11 rows are ``s11_db``, the worse of the two loads, and the
frequencies of the best match below are those of ``s11_db`` on the 5 MHz
grid. The capacitor corner moves S11 most. At ff_bcs_85 the bcs
``cap_cmim`` lowers Cex and Cdc by 10 percent, and the best match lies
high, at 2.465 GHz, so the lower band edge is the worst. At ff_wcs_85 the
wcs ``cap_cmim`` raises them by 10 percent, and the best match lies low,
at 2.395 GHz, so the upper edge is the worst. With typical capacitors the
best match moves to 2.430 GHz at ff_bcs_85 and to 2.435 GHz at
ff_wcs_85, and S11 improves by 3.0 and 3.5 dB. The best match also rises
with temperature. When the corner is run at 27 C it falls from 2.465 to
2.455 GHz at ff_bcs_85, which gains 1.2 dB, and from 2.395 to 2.385 GHz
at ff_wcs_85, which costs 0.6 dB because that match already lies low. The
fast process lowers the best match at both corners. With the typical
process it moves on to 2.485 GHz at ff_bcs_85, where S11 is 1.1 dB worse,
and up to 2.415 GHz at ff_wcs_85, where S11 is 1.7 dB better. The
process therefore works against the capacitors at ff_bcs_85 and with them
at ff_wcs_85. At tt_27 the port's best match sits at 2.460 GHz and the
in-use one at 2.420 GHz. At the design frequency the port reads
-26.071 dB and the tile in use -24.458 dB, and the committed Touchstone
view of the full form below has its best S11, -43.300 dB, at 2.46 GHz on
its 10 MHz grid.

The gain is least at 2.48 GHz at every corner. At ss_wcs_m40 the slow
process costs 0.29 dB, the cold 0.11 dB and the wcs capacitors 0.30 dB.
The wcs resistors help by 0.21 dB, because they raise Rload. The least
gain falls at the least current, 256.0 uA at ss_wcs_m40 in the sign-off
run (see "Bias of the lna24 tile", section "Supply current over the
corners"). The next least, 27.721 dB, falls at both ss_bcs_m40 and
ss_wcs_85.

Temperature sets the NF. At ss_wcs_85 it falls by 0.33 dB at 27 C and by
0.20 dB with the typical process, and in every run the worst stays at
2.40 GHz. The typical resistors lower it by 0.06 dB, and the typical
capacitors raise it by 0.10 dB.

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
     - 28.490 dB
     - 28.500 dB
     - -0.010 dB
   * - Tile NF
     - 2.318 dB
     - 2.336 dB
     - -0.018 dB
   * - S11, port on OUT
     - -26.071 dB
     - -25.515 dB from Zin = 49.66 - j5.28 ohm
     - -0.556 dB
   * - S11 in use
     - -24.458 dB
     - -25.515 dB from the same Zin
     - +1.057 dB

The differences are taken before rounding. The sizer's Zin takes OUT at
AC ground, so it stands for neither load exactly. It lies 0.8 ohm from
the Zin of 50.38 - j4.98 ohm that the band test finds with the port on
OUT, so the port case differs by 0.6 dB. The tile in use has
54.72 + j4.13 ohm, 10.7 ohm away on the inductive side, but it lies about
as far from 50 ohm as the sizer's Zin, so the in-use case differs by only
1.1 dB.

The tile's core current at tt_27 is 318.7 uA in ``sitvane bias`` on the
present sizing (``sitvane/data/bias_corners.csv``), where the sizer
expects 316.4 uA (see "Bias of the lna24 tile", section "Reference branch
and mirror ratio"). The sizer sets Rload from the network's own
transconductance, as the corner prediction does. In a full pytest run of
the present sizing, ``tests/test_corner_proof.py`` gave 28.227 dB from the
corner prediction as the least gain at tt_27, against 28.213 dB in the
sign-off run. The corner prediction and its proof against these benches
are in "The sizer", sections "The corner prediction" and "Corner proof".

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
capacitance. The model fixes the series resistance at the design frequency
f0, so at its own resonance f_r an inductor has Q = Q(L) f_r / f0 and a
half-power width of 1 / (Q ln 10) decade. On the earlier sizing of 22 dB,
the Ls of 1.947 nH resonated at 16.13 GHz with a Q of 258, a width of
0.0017 decade, and Lg and the load inductor near 5.7 and 5.4 GHz with a Q
of 75 and 68. For any inductor of the model that resonates inside the
sweep, Q is at most 40 times 20 / 2.44, or 328, a width of 0.0013 decade.
At 3000 points per decade the step is 0.00033 decade, so that narrowest
resonance spans about four steps and that Ls five. A dip narrower than a
decade cannot be stepped over.

``test_halved_step_moves_neither_figure`` runs the bench at ss_wcs_m40,
the corner of the least mu, at 3000 and at 6000 points per decade. In the
pytest run named under "Checks of the measurement", both steps gave
mu = 1.0368 at 19.9986 GHz and K = 9.2917 at 1.0031 GHz, so halving the
step moved neither figure in the fourth decimal, where the test allows
0.01. The test prints to the nearest 0.0001, while the post script rounds
down, so the sign-off run reads a mu of 1.0367 at this corner and the
same K of 9.2917.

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
     - 1.0409
     - 19.999
     - 6.1164
     - 0.984
   * - tt_m40
     - 1.0393
     - 19.999
     - 7.4788
     - 0.979
   * - tt_85
     - 1.0421
     - 19.999
     - 5.3538
     - 0.990
   * - ss_wcs_m40
     - 1.0367
     - 19.999
     - 9.2917
     - 1.003
   * - ss_wcs_85
     - 1.0395
     - 19.999
     - 6.5367
     - 1.011
   * - ff_bcs_m40
     - 1.0416
     - 19.999
     - 6.6339
     - 0.962
   * - ff_bcs_85
     - 1.0442
     - 19.999
     - 4.8069
     - 0.978
   * - sf_m40
     - 1.0392
     - 19.999
     - 8.2422
     - 0.982
   * - sf_85
     - 1.0420
     - 19.999
     - 5.8495
     - 0.994
   * - fs_m40
     - 1.0393
     - 19.999
     - 7.0399
     - 0.978
   * - fs_85
     - 1.0420
     - 19.999
     - 5.0613
     - 0.988
   * - ss_bcs_m40
     - 1.0416
     - 19.999
     - 9.0156
     - 0.970
   * - ff_wcs_85
     - 1.0398
     - 19.999
     - 4.8443
     - 1.000

The figures come from the post script's output in the sign-off run of
the present sizing on the schematic, items ``stability/schematic`` and
``stability_k``. The schematic is unconditionally stable at every corner.
The least mu is 1.0367 at ss_wcs_m40, and at every corner it lies at the
top of the sweep and still falls there, so the bench says nothing about
frequencies above 20 GHz. The tile is close to one-way. In the raw files
of that run at tt_27, ss_wcs_m40, ff_bcs_85 and ff_wcs_85, ``|S12 S21|``
stays below 0.012 and mu lies within 2.4 percent below ``1/|S22|``, while
``|S22|`` rises from 0.71 at 0.1 GHz to between 0.955 and 0.964 at
20 GHz. The margin is therefore set by the loss of the output network. K
is least near 1 GHz at every corner, 4.8069 at ff_bcs_85 at worst.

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
