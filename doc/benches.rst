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

The tile is not one-way at its input. S12 is only about -44.7 dB, but S22
is about -1.7 dB at tt_27, so the reflection at RFIN moves with the load on
OUT. A network analyser sees the tile with its 50 ohm port on OUT, while
the antenna sees it with OUT loaded as in use, and both conditions are
real. The sparam bench therefore measures S11 under both loads.
``s11_port_db`` is S11 of the tile with port 2 on OUT, and ``s11_use_db``
is S33 of the second tile. ``s11_db``, which signoff holds to the row,
takes the worse of the two at each frequency before it picks the worst in
the band. At tt_27 the port reads -16.721 dB at 2.40 GHz and the tile in
use -16.628 dB at 2.48 GHz, so ``s11_db`` is -16.628 dB.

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
frequency, for example ``s11_db = -16.628`` and ``s11_freq_ghz = 2.4800``
at tt_27. The worst is the greatest S11, S12 and NF and the least S21 and
gain. Each figure is printed to 0.001 dB and rounded toward the worse end,
up for S11, S12 and NF and down for S21 and gain, because signoff judges
the printed number. A true S11 of -8.9996 dB therefore prints as -8.999 dB
and fails the -9 dB row, where plain rounding would print -9.000 and pass
it. The script fails the run when the raw file or a vector is missing,
when the two S11 vectors differ in length, when a value is not finite or
is zero, when the sweep does not reach both band edges, or when a step
inside the band is coarser than 5 MHz.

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
     - -37.002 dB from ``sp``
     - -37.002 dB from Zin = 50.12 - j1.41 ohm in an AC run of the same
       netlist, within 0.1 dB
   * - S11 of the tile at tt_27 and 2.44 GHz, in use
     - 0.0166 + j0.0186 from ``sp``
     - 0.0166 + j0.0186 from Zin = 51.65 + j1.92 ohm in an AC run of the
       gain bench, within 0.001. The port case reads 0.0014 - j0.0141 and
       the tile without the 100 fF -0.0070 + j0.0134, each more than ten
       times the tolerance away.
   * - Two S11 vectors, each the worse at one band edge, in both orders
     - -11.8 dB at 2.40 GHz
     - the vector that is worse there, whichever load it belongs to, and
       not -12.2 dB at 2.48 GHz of the other
   * - Gain of the tile at tt_27 and 2.44 GHz
     - 21.846 dB
     - 22.000 dB predicted by the sizer, within 1 dB

The measured figures are those that a ``make test`` run of the present
sizing printed.

The same file checks the rounding of figures 0.0004 dB either side of a
limit, damaged raw files, a 5.01 MHz step, a sweep that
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
     - 21.594 at 2.480
     - 2.711 at 2.400
     - -16.628 at 2.480
     - -44.693 at 2.435
     - 0.808 at 2.480
   * - tt_m40
     - 21.389 at 2.480
     - 2.270 at 2.480
     - -14.202 at 2.480
     - -46.360 at 2.415
     - 0.541 at 2.480
   * - tt_85
     - 21.624 at 2.480
     - 3.098 at 2.400
     - -14.696 at 2.400
     - -43.491 at 2.445
     - 0.870 at 2.480
   * - ss_wcs_m40
     - 20.872 at 2.480
     - 2.489 at 2.480
     - -10.981 at 2.480
     - -47.700 at 2.400
     - -0.626 at 2.480
   * - ss_wcs_85
     - 21.023 at 2.480
     - 3.312 at 2.480
     - -13.675 at 2.480
     - -44.557 at 2.415
     - -0.383 at 2.480
   * - ff_bcs_m40
     - 22.067 at 2.480
     - 2.099 at 2.400
     - -15.060 at 2.400
     - -46.092 at 2.445
     - 1.880 at 2.480
   * - ff_bcs_85
     - 22.172 at 2.480
     - 2.951 at 2.400
     - -11.439 at 2.400
     - -43.259 at 2.475
     - 2.068 at 2.400
   * - sf_m40
     - 21.218 at 2.480
     - 2.320 at 2.480
     - -14.781 at 2.480
     - -47.018 at 2.420
     - 0.341 at 2.480
   * - sf_85
     - 21.361 at 2.480
     - 3.199 at 2.400
     - -14.096 at 2.400
     - -44.001 at 2.450
     - 0.574 at 2.480
   * - fs_m40
     - 21.710 at 2.480
     - 2.189 at 2.480
     - -13.456 at 2.480
     - -46.171 at 2.410
     - 0.877 at 2.480
   * - fs_85
     - 21.940 at 2.480
     - 2.985 at 2.400
     - -15.633 at 2.400
     - -43.332 at 2.440
     - 1.205 at 2.480
   * - ss_bcs_m40
     - 21.047 at 2.480
     - 2.399 at 2.400
     - -12.605 at 2.400
     - -47.738 at 2.465
     - 0.784 at 2.480
   * - ff_wcs_85
     - 22.187 at 2.480
     - 2.925 at 2.480
     - -11.485 at 2.480
     - -43.179 at 2.400
     - 0.896 at 2.480

The least gain is 20.872 dB at ss_wcs_m40, against at least 12 dB. The
greatest NF is 3.312 dB at ss_wcs_85, against at most 4.5 dB. Three of the
six 85 C corners, tt_85, ss_wcs_85 and sf_85, miss the 3 dB stretch row,
while ff_bcs_85, fs_85 and ff_wcs_85 meet it. S12 is -43.179 dB at worst,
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
     - -16.721 at 2.400
     - -16.628 at 2.480
     - -16.628 at 2.480
   * - tt_m40
     - -15.254 at 2.480
     - -14.202 at 2.480
     - -14.202 at 2.480
   * - tt_85
     - -14.696 at 2.400
     - -16.835 at 2.400
     - -14.696 at 2.400
   * - ss_wcs_m40
     - -11.392 at 2.480
     - -10.981 at 2.480
     - -10.981 at 2.480
   * - ss_wcs_85
     - -14.573 at 2.480
     - -13.675 at 2.480
     - -13.675 at 2.480
   * - ff_bcs_m40
     - -15.060 at 2.400
     - -16.626 at 2.400
     - -15.060 at 2.400
   * - ff_bcs_85
     - -11.439 at 2.400
     - -12.933 at 2.400
     - -11.439 at 2.400
   * - sf_m40
     - -15.785 at 2.480
     - -14.781 at 2.480
     - -14.781 at 2.480
   * - sf_85
     - -14.096 at 2.400
     - -15.882 at 2.400
     - -14.096 at 2.400
   * - fs_m40
     - -14.510 at 2.480
     - -13.456 at 2.480
     - -13.456 at 2.480
   * - fs_85
     - -15.633 at 2.400
     - -17.316 at 2.480
     - -15.633 at 2.400
   * - ss_bcs_m40
     - -12.605 at 2.400
     - -13.463 at 2.400
     - -12.605 at 2.400
   * - ff_wcs_85
     - -12.636 at 2.480
     - -11.485 at 2.480
     - -11.485 at 2.480

The worst is -10.981 dB at ss_wcs_m40 in use, at the upper band edge,
where the port reads -11.392 dB. The next are -11.439 dB at ff_bcs_85,
from the port at the lower edge, and -11.485 dB at ff_wcs_85 in use at the
upper edge. The load in use moves the best match 5 to 10 MHz lower than
the port does (see the sweeps of ``make sensitivity`` below). It therefore
costs 0.4 to 1.2 dB at the six corners whose match is worst at 2.48 GHz,
the three wcs corners with tt_m40, sf_m40 and fs_m40, and it helps by 0.9
to 2.1 dB at the six that are worst at 2.40 GHz, the three bcs corners
with tt_85, sf_85 and fs_85. At tt_27 the two loads differ by 0.09 dB. The sizer counts the 3.45 fF that the bias cell puts at the M1
gate and both loads on OUT, and it chooses Lg and Ls for the least worst
S11 over the band, the 13 corners and the two loads, with Re(Zin) at tt_27
and 2.44 GHz held within 5 ohm of 50 ohm (see "The sizer", section
"Sizing for the worst corner"). The match is therefore centred on the
band.

.. list-table:: Gain under mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Row and corner
     - Mean
     - Sigma
     - Worst sample
   * - ``gain_mc`` at tt_27
     - 21.582 dB
     - 0.265 dB
     - 20.813 dB (sample 7)
   * - ``gain_mc_slow`` at ss_wcs_85
     - 21.009 dB
     - 0.266 dB
     - 20.234 dB (sample 7)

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
the same worst figures as signoff, within the 0.001 dB by which the post
script rounds toward the worse end.

.. list-table:: Worst figure with one setting put back to typical
   :header-rows: 1

   * - Row and corner
     - As listed
     - Process tt
     - Resistors typ
     - Capacitors typ
     - 27 C
   * - S11 at ss_wcs_m40
     - -10.982
     - -10.351
     - -10.812
     - -15.850
     - -12.495
   * - S11 at ff_wcs_85
     - -11.485
     - -12.618
     - -11.330
     - -16.066
     - -10.685
   * - Gain at ss_wcs_m40
     - 20.872
     - 21.225
     - 20.604
     - 21.297
     - 21.009
   * - NF at ss_wcs_85
     - 3.311
     - 3.116
     - 3.277
     - 3.368
     - 2.938

The S11 rows are ``s11_db``, the worse of the two loads. The capacitor
corner moves S11 most. The wcs ``cap_cmim`` raises Cex and Cdc, which
pulls the best match down to 2.395 GHz at ss_wcs_m40 and 2.400 GHz at
ff_wcs_85, so the upper band edge is the worst. With typical capacitors
the best match returns to 2.435 and 2.440 GHz, and S11 improves by 4.9
and 4.6 dB. The best match also rises with temperature. At ss_wcs_m40 it
moves from 2.395 to 2.410 GHz when the corner is run at 27 C, and at
ff_wcs_85 it falls from 2.400 to 2.390 GHz. These frequencies are points
of the 5 MHz grid. At tt_27 the port's best match sits at 2.445 GHz and
the in-use one at 2.435 GHz. At the design frequency the port reads
-37.002 dB and the tile in use -32.071 dB, and the Touchstone view of the
full form below has its best S11 at 2.44 GHz on its 10 MHz grid.

The gain is least at 2.48 GHz at every corner. At ss_wcs_m40 the
capacitor corner costs 0.43 dB and the slow process 0.35 dB, while the
wcs resistors help by 0.27 dB, because they raise Rload. The supply
current is also least at that corner, 264.7 uA (see "Bias of the lna24
tile", section "Supply current over the corners").

Temperature sets the NF. At ss_wcs_85 it falls by 0.37 dB at 27 C and by
0.20 dB with the typical process, and the passives move it by less than
0.06 dB.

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
     - 21.846 dB
     - 22.000 dB
     - -0.154 dB
   * - Tile NF
     - 2.671 dB
     - 2.657 dB
     - +0.014 dB
   * - S11, port on OUT
     - -37.002 dB
     - -31.854 dB from Zin = 49.52 - j2.50 ohm
     - -5.148 dB
   * - S11 in use
     - -32.071 dB
     - -31.854 dB from the same Zin
     - -0.217 dB

The sizer's Zin takes OUT at AC ground, so it stands for neither load
exactly. Near -35 dB a change of 1 ohm in Zin moves S11 by several dB,
which is why the port case differs by 5 dB while both Zin lie within
3 ohm of 50 ohm.

The tile's core current at tt_27 is 307.2 uA in the bias study, where the
sizer expects 306.1 uA (see "Bias of the lna24 tile", section "Reference
branch and mirror ratio"), so the current does not explain the gain
shortfall. The sizer sets Rload from Eq. 2 scaled by the delivery factor,
while the corner prediction, which takes the network's own
transconductance, gives 21.759 dB as the least gain at tt_27 against
21.594 dB on the bench. The corner prediction and its proof against these
benches are in "The sizer", sections "The corner prediction" and "Corner
proof".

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
1.933 nH resonates at 16.19 GHz with a Q of 259, a width of 0.0017 decade.
Lg and the load inductor resonate near 5.5 and 5.2 GHz with a Q of 71 and
65. For any inductor of the model that resonates inside the sweep, Q is
at most 40 times 20 / 2.44, or 328, a width of 0.0013 decade. At 3000
points per decade the step is 0.00033 decade, so that narrowest resonance
spans about four steps and the committed Ls five. A dip narrower than a decade
cannot be stepped over.

``test_halved_step_moves_neither_figure`` runs the bench at ss_wcs_m40,
the corner of the least mu, at 3000 and at 6000 points per decade. In the
``make test`` run both steps gave mu = 1.0756 at 19.9986 GHz and K =
16.3635 at 0.6966 GHz, so halving the step moved neither figure in the
fourth decimal, where the test allows 0.01.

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
bench's own sweep and write lines. The measured figures are those that a
``make test`` run printed. The same file checks damaged runs, which must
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
     - 1.0828
     - 19.999
     - 11.1584
     - 0.712
   * - tt_m40
     - 1.0815
     - 19.999
     - 13.4932
     - 0.695
   * - tt_85
     - 1.0839
     - 19.999
     - 9.8748
     - 0.730
   * - ss_wcs_m40
     - 1.0755
     - 19.999
     - 16.3634
     - 0.697
   * - ss_wcs_85
     - 1.0779
     - 19.999
     - 11.7396
     - 0.728
   * - ff_bcs_m40
     - 1.0877
     - 19.999
     - 12.2922
     - 0.699
   * - ff_bcs_85
     - 1.0901
     - 19.999
     - 9.1662
     - 0.740
   * - sf_m40
     - 1.0814
     - 19.999
     - 14.8283
     - 0.696
   * - sf_85
     - 1.0838
     - 19.999
     - 10.7778
     - 0.732
   * - fs_m40
     - 1.0813
     - 19.999
     - 12.7296
     - 0.693
   * - fs_85
     - 1.0837
     - 19.999
     - 9.3509
     - 0.727
   * - ss_bcs_m40
     - 1.0880
     - 19.999
     - 16.5980
     - 0.707
   * - ff_wcs_85
     - 1.0779
     - 19.999
     - 8.7607
     - 0.719

The figures come from the post script's output in the ``make signoff``
run on the schematic, items ``stability/schematic`` and ``stability_k``.
The schematic is unconditionally stable at every corner. The least mu is
1.0755 at ss_wcs_m40, and at every corner it lies at the top of the sweep
and still falls there, so the bench says nothing about frequencies above
20 GHz. The tile is close to one-way. In the raw files of that run at
tt_27, ss_wcs_m40, ff_bcs_85 and ff_wcs_85, ``|S12 S21|`` stays below
0.009 and mu lies within 2 percent below ``1/|S22|``, while ``|S22|``
rises from 0.69 at 0.1 GHz to between 0.915 and 0.930 at 20 GHz. The
margin is therefore set by the loss of the output network. K is least
near 0.7 GHz at every corner, 8.7607 at ff_wcs_85 at worst.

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
