Large-signal benches of lna24
=============================

Two benches drive the tile ``lna24`` with large tones. ``compression``
measures the input 1 dB point, the expansion before it, the largest
terminal voltage of M1 and M2 and the supply current under a -30 dBm
tone. ``twotone`` measures the input third-order intercept. Both run on
the schematic at all 13 corners in sign-off. The tile has no layout yet,
so every figure below is the schematic's, and the rows that hold them
stay in ``signoff/pending`` until the extracted tile holds them too.

Both decks in ``benches/lna24/`` hold the tile, Lg, Ls, the load
inductor, the 100 fF load on OUT and the pad capacitors exactly as the
gain bench does (see "Small-signal benches of lna24"). The source is a
50 ohm resistor behind an ideal EMF, and a level is the available power
of the source. The incident wave is half the EMF, with a peak of
sqrt(2 x 50 ohm x P), so -30 dBm is an incident peak of 10 mV and an
EMF of 20 mV.

The compression bench
---------------------

The deck first runs an AC analysis at 2.40, 2.44 and 2.48 GHz, which
gives the small-signal gain from the incident wave to OUT. It then runs
one transient for each band frequency and each level of a fixed list,

.. code-block:: text

   -40 -35 -32.5 -30 -27.5 -25 -22.5 -20 -17.5 -15 -10 dBm

Each transient settles for 6 ns and then keeps a window of four whole
cycles, on a time step of one sixty-fourth of a cycle. ngspice's
``linearize`` puts the window on a uniform grid, and the deck appends it
to ``compression_tran.raw`` with the frequency, the level, its place in
the list and the last time that the run reached.

``benches/lna24/compression.py`` takes the fundamental of v(OUT) in each
window from one bin of its FFT and divides it by the incident peak. The
change against the AC gain at the same frequency, in dB, is what the
bench follows over the levels.

.. list-table:: Figures of the compression bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Worst over the band
   * - ``p1db_dbm``
     - The input level at which the gain first differs from the AC gain
       by 1 dB, up or down
     - least
   * - ``expansion_db``
     - The largest rise of the gain over the AC gain, 0 where it never
       rises
     - greatest
   * - ``vstress_v``
     - The largest magnitude of VGS, VGD, VGB, VDS, VDB and VSB of M1 and
       M2 over the -30 dBm window, with both bulks at VSS
     - greatest
   * - ``idd_drive_ua``
     - The mean supply current over the -30 dBm window
     - greatest
   * - ``vstress_limit_v``
     - The least of the six voltage limits of the kit's ``sg13_lv_nmos``
       model card
     - none

``p1db_dbm`` is the crossing interpolated in dB between the last level
under 1 dB and the first at or over it, never a level of the list. A tile
at +0.9 dB at -32.5 dBm and +1.2 dB at -30 dBm therefore prints -31.667
dBm and fails the -30 dBm row, where the grid level would pass it. The
search starts at -40 dBm and the bench fails when the gain is already
1 dB off there, so a tile that is past its 1 dB point at every level can
never print a passing figure. Where the gain stays within 1 dB up to
-10 dBm, the script prints -10 and says that it is a bound. Each figure is
printed to 0.001 and rounded toward the worse end, as the band script
does.

The levels at a frequency stop once the gain is 1.1 dB off at -30 dBm or
above. The deck computes that change itself from the same samples. We
stop there because a tile past its 1 dB point gains nothing from higher
levels, while the top levels drive OUT to 2.7 V. In the runs of a 30 dB
sizing that led to the present gain, the trapezoidal integration gave up
with a time step too small at -10 dBm at eight corners. Note that
ngspice still writes a full grid after an aborted transient, because
``linearize`` fills the rest of the window. The deck therefore writes the
last time that each run reached, and the script fails any window that the
run did not reach. The -30 dBm level always runs, since it gives the
device voltage and the driven current. The deck also tightens ngspice's
truncation-error tolerance to ``trtol=1``. At ss_bcs_m40 the gain is
still within 1.1 dB at -15 dBm at 2.44 GHz, so -10 dBm runs there, and
with the default tolerance that run stopped with a time step too small
in the first sign-off run of the present sizing.

The script also fails the run when a raw file, a vector or the -30 dBm
window is missing, when a value is not finite, when the grid is not
uniform or the window is not a whole number of cycles, when the windows
at a frequency are not the first levels of the list in order, when the
levels stop short of the list without a 1 dB change, and when the model
card lacks a limit.

Device voltage
~~~~~~~~~~~~~~

The kit's card limits six voltages of ``sg13_lv_nmos`` to 1.6 V each,
``VGS_MAX``, ``VGD_MAX``, ``VGB_MAX``, ``VDS_MAX``, ``VDB_MAX`` and
``VSB_MAX``. The script reads them from ``sg13g2_moslv_parm.lib`` of the
installed kit, for the models of ``rfmode=0`` and ``rfmode=1``, and prints
the least as ``vstress_limit_v``. The project's row ``vstress`` holds
``vstress_v`` to at most that limit, and a test fails when the row's
limit and the card's least limit differ.

OUT swings about VDD through the load inductor, and M2's bulk is at VSS,
so M2's drain-to-bulk voltage is v(OUT) itself and it is the largest of
the twelve at every corner. VDS of M2 is smaller by the voltage of its
source, the cascode node, which sits near 0.64 V at tt_27. A tile that holds -30 dBm must not overstress
its devices there, so the sizer's gain is chosen to keep ``vstress_v``
0.1 V under the limit (see "The sizer", section "The tile gain").

The twotone bench
-----------------

Two tones of equal level at 2.42 and 2.44 GHz put their third-order
products at 2.40 and 2.46 GHz. All four lie on a 20 MHz grid, so one
window of 50 ns holds whole cycles of each. The deck runs -40 and
-35 dBm per tone, each with 12 ns of settling and a step of
50 ns / 16384, about 134 points a cycle of the upper tone. The products
lie about 50 dB under the tones, which makes the intercept far more
sensitive to the step than the gain is (see "Short and fine forms"
below).

``benches/lna24/twotone.py`` reads the four amplitudes of v(OUT) from the
FFT of the window and checks that each tone of the incident wave lies
within 0.01 dB of its level. On each side it computes

.. code-block:: text

   IIP3 = P + 10 log10(tone / product)

from the peak amplitudes at OUT, which is P plus half the distance in dB
between the tone and its product. P is the level of one tone. The
product at 2.40 GHz goes with the tone at 2.42 GHz, and the product at
2.46 GHz with the tone at 2.44 GHz. The script prints the least of the
four values as ``iip3_dbm``, and the rise of that side's product between
the two levels as ``im3_slope``, in dB for each dB of input. The bench fails when the slope lies outside 2.5 to
3.5, because a product that does not rise about three times as fast as
the input is not a third-order product of a weak nonlinearity.

Results over the corners
------------------------

The figures below come from ``signoff sim signoff/lna24.toml compression
twotone -j 2 --schematic --samples 0``, signoff's own runs of both benches
on the schematic at the 13 corners, made on two cores after the last
change to either deck. Each is read from the post script's output of its
run, and each frequency is in GHz. The compression figures equal those of
the sign-off run of the present sizing. Where the twotone bench gave no
value, the slope column gives the slope that failed it.

.. list-table:: Large-signal figures of the schematic, worst over the band
   :header-rows: 1

   * - Corner
     - P1dB (dBm)
     - Expansion (dB)
     - vstress (V)
     - Supply at -30 dBm (uA)
     - IIP3 (dBm)
     - IM3 slope
   * - tt_27
     - -17.642 at 2.48
     - 0.290
     - 1.470 at 2.40
     - 384.044
     - -13.977
     - 2.815
   * - tt_m40
     - -16.496 at 2.48
     - 0.470
     - 1.465 at 2.40
     - 351.658
     - -15.044
     - 2.861
   * - tt_85
     - -18.486 at 2.48
     - 0.189
     - 1.469 at 2.40
     - 413.822
     - -12.792
     - 2.756
   * - ss_wcs_m40
     - -14.885 at 2.48
     - 0.796
     - 1.455 at 2.40
     - 287.571
     - -16.260
     - 2.830
   * - ss_wcs_85
     - -16.500 at 2.48
     - 0.368
     - 1.456 at 2.40
     - 333.928
     - -13.512
     - 2.898
   * - ff_bcs_m40
     - -18.818 at 2.48
     - 0.219
     - 1.481 at 2.40
     - 434.312
     - -13.105
     - 2.906
   * - ff_bcs_85
     - -20.289 at 2.48
     - 0.079
     - 1.483 at 2.40
     - 507.972
     - no value
     - 2.361, outside
   * - sf_m40
     - -15.714 at 2.48
     - 0.590
     - 1.459 at 2.40
     - 330.323
     - -15.463
     - 2.857
   * - sf_85
     - -17.476 at 2.48
     - 0.236
     - 1.460 at 2.40
     - 385.854
     - -13.094
     - 2.821
   * - fs_m40
     - -17.670 at 2.48
     - 0.341
     - 1.475 at 2.40
     - 375.222
     - -14.456
     - 2.878
   * - fs_85
     - -19.503 at 2.48
     - 0.122
     - 1.480 at 2.40
     - 440.968
     - -12.510
     - 2.657
   * - ss_bcs_m40
     - -14.992 at 2.48
     - 0.597
     - 1.448 at 2.44
     - 335.896
     - -15.235
     - 2.879
   * - ff_wcs_85
     - -20.587 at 2.44
     - 0.104
     - 1.494 at 2.40
     - 438.384
     - -12.196
     - 2.517

At every corner and frequency the gain first expands a little, by 0.079
to 0.796 dB, and the 1 dB point is then a compression point. It lies 9.4
to 15.1 dB above the -30 dBm row. The least is -20.587 dBm at ff_wcs_85
and 2.44 GHz. The largest device voltage is VDB of M2 at every corner
and frequency, and it is greatest at 2.40 GHz at every corner but
ss_bcs_m40, where the gain is highest. The greatest is 1.494 V at
ff_wcs_85, 0.106 V under the card's 1.6 V. A -30 dBm tone raises the
supply at ff_bcs_85 from 483.4 to 508.0 uA, which the binding current
row, defined at the operating point, does not see.

The intercept misses the -15 dBm stretch row at the four cold corners
ss_wcs_m40, sf_m40, ss_bcs_m40 and tt_m40, where the gain expands most,
and the least is -16.260 dBm at ss_wcs_m40. At ff_bcs_85 the product at
2.40 GHz rises only 2.361 dB for each dB of input between -40 and
-35 dBm, so the bench fails there and the stretch row has no value at
that corner. ff_wcs_85 passes the slope check with 2.517. At the fast,
hot corners the device sits near the bias where its third-order term
changes sign, and higher orders take over the product. ``signoff/pending``
lists the row with these figures.

Checks of the measurement
-------------------------

``tests/test_spectrum.py``, ``tests/test_compression.py`` and
``tests/test_twotone.py`` hold the two scripts to synthetic runs, to
closed forms and to second readings of the same simulation. The figures
below are those of the full pytest run of the present sizing, and for
the twotone rows those of a run of ``tests/test_twotone.py`` after the
twotone step was halved.

.. list-table:: Checks of the large-signal figures
   :header-rows: 1

   * - Check
     - Against
     - Result
   * - A memoryless cubic, v_out = 9 v_in - 2000 v_in cubed, through the
       compression bench's own control section
     - The 1 dB point in closed form, -21.854 dBm
     - -22.027 dBm at 2.40 and 2.44 GHz, -22.000 dBm at 2.48 GHz
   * - The same cubic with +2000, which expands
     - The +1 dB point in closed form, -21.354 dBm
     - -21.463 to -21.497 dBm
   * - A cubic of -35600, already 1.6 dB down at -32.5 dBm
     - -34.358 dBm
     - -34.530 dBm, with the levels still run to -30 dBm
   * - The first cubic through the twotone bench's control section
     - IIP3 in closed form, -12.218 dBm, slope 3
     - -12.278 dBm, slope 3.000
   * - The fundamental of OUT on the tile at tt_27, -30 and -17.5 dBm
     - ngspice's ``fourier`` of the same run
     - Within 0.00011 dB at each frequency
   * - Tones and products of the twotone cubic
     - ngspice's ``fourier`` of the same run
     - Within 0.00028 dB
   * - ``vstress_v`` on the tile at tt_27
     - The six voltages of M1 and M2 read from the raw file without the
       script
     - VDB of M2 at every frequency, 1.4693 V at 2.40 GHz and -30 dBm,
       equal to 1e-9 V
   * - The model's own SOA switch, ``SWSOA=1``, at tt_27
     - ``vstress_v``
     - No breach at -35 and -30 dBm (at most 1.469 V), Vdb breaches at
       -20 and -17.5 dBm (up to 2.288 V)
   * - The P1dB floor case, the tile without Rload
     - The -30 dBm row
     - -32.440 dBm, which fails the row

The interpolation between levels reads a little low on the cubics,
0.11 to 0.17 dB, because the gain change grows faster than linearly in
dB of input. It therefore errs toward failing a tile.

The floor case applies ``tests/cases/compression/p1db_floor.patch`` to a
copy of the tile writer, which then leaves Rload out, so that the tank
alone sets about 40 dB of gain. It runs the whole bench at tt_27. The
synthetic cases cover a crossing 0.001 dB either side of 1 dB at the last
level, in expansion and in compression, a crossing between two levels,
a -40 dBm level already 1 dB off in either direction, no crossing up to
-10 dBm, the worst frequency of each figure in both orders, the larger of
two devices and two voltages in both orders, a run whose levels stop
after a crossing and one that stops without one, and a slope 0.001 either
side of 2.5 and 3.5. Damaged runs must fail with exit 1 and a message. A
missing raw file or vector, a value that is not finite, a grid that is
not uniform or not whole cycles, a missing, repeated or misplaced window,
a transient that stopped short of its window, a window without a tone, a
source tone off its level and a model card with a missing or garbled
limit are each refused.

Short and fine forms
~~~~~~~~~~~~~~~~~~~~

``make fine-form`` (``benches/lna24/fine_form.py``) runs both benches at
tt_27 as signoff runs them, and again with half the time step, twice the
settling time and twice the window. It fails when ``p1db_dbm`` or
``iip3_dbm`` moves by more than 0.3 dB. Its run on the present sizing
gave these figures.

.. list-table:: Short and fine forms at tt_27, ``make fine-form``
   :header-rows: 1

   * - Figure
     - Short form
     - Fine form
     - Change
   * - ``p1db_dbm``
     - -17.642 dBm
     - -17.581 dBm
     - +0.060 dB
   * - ``expansion_db``
     - 0.290 dB
     - 0.315 dB
     - +0.025 dB
   * - ``vstress_v``
     - 1.469 V
     - 1.470 V
     - +0.000 V
   * - ``idd_drive_ua``
     - 384.044 uA
     - 384.715 uA
     - +0.671 uA
   * - ``iip3_dbm``
     - -13.977 dBm, product at 2.40 GHz
     - -14.010 dBm, product at 2.46 GHz
     - -0.033 dB
   * - ``im3_slope``
     - 2.815
     - 2.734
     - -0.081

Both compared figures stay well inside 0.3 dB. The script prints its
figures unrounded to three decimals, so ``vstress_v`` reads 1.469 V here
where the bench's own rounding toward the worse end prints 1.470 V. The
four runs ran at once on six cores and took 326 s and 760 s for the
short and fine compression runs, and 285 s and 767 s for the twotone
runs.

The first form of the twotone bench, with a step of 50 ns / 8192 and
6 ns of settling, failed this check. It read -14.405 dBm at tt_27,
against -13.966 dBm for its fine form, 0.439 dB apart, with the worse
side moving from 2.46 to 2.40 GHz. We then ran the bench at tt_27 with
one setting changed at a time, with the project's bench runner,
``sitvane.bench.run``, to find what moves the intercept.

.. list-table:: Intercept at tt_27 against the twotone bench's settings
   :header-rows: 1

   * - Step
     - Settling
     - Window
     - ``iip3_dbm``
     - Worse product
   * - 50 ns / 8192
     - 6 ns
     - 50 ns
     - -14.405 dBm
     - 2.46 GHz
   * - 50 ns / 8192
     - 6 ns
     - 100 ns
     - -14.383 dBm
     - 2.46 GHz
   * - 50 ns / 8192
     - 12 ns
     - 50 ns
     - -14.232 dBm
     - 2.40 GHz
   * - 50 ns / 8192
     - 50 ns
     - 50 ns
     - -14.284 dBm
     - 2.46 GHz
   * - 50 ns / 16384
     - 6 ns
     - 50 ns
     - -14.134 dBm
     - 2.46 GHz
   * - 50 ns / 16384
     - 12 ns
     - 50 ns
     - -13.977 dBm
     - 2.40 GHz
   * - 50 ns / 32768
     - 12 ns
     - 50 ns
     - -14.106 dBm
     - 2.46 GHz

The window hardly matters, the settling moves the intercept by up to
0.17 dB until it reaches 12 ns, and the step moves it most. The two sides
lie within a few tenths of a dB of each other, so a small change can
also move the worse side. Halving the step again moves the intercept by
0.13 dB, not monotonically, so we take about 0.15 dB as the numerical
spread of ``iip3_dbm``. The bench now runs with 12 ns of settling and a
step of 50 ns / 16384, which costs about twice the time of the first
form.

Time on two cores
~~~~~~~~~~~~~~~~~

``signoff sim`` with ``-j 2``, pinned to two cores of this machine,
took 2795 s for both benches at the 13 corners, about 27 minutes for the
compression bench and 19 minutes for the twotone bench. The plan's CI
budget is 60 minutes on two cores, with 25 minutes for all transient
benches at 13 corners, and the start-up bench is a transient bench too.
The two benches therefore take the whole transient share and more, and
CI on a 2-core machine would overrun its budget. The plan's remedy is to
cut the short forms, with fewer levels, shorter windows or coarser steps
checked against the fine form, and never the corners or rows. The
twotone step cannot grow without losing the 0.3 dB check, so the cut
must come from the compression levels and windows. Until then
``signoff/pending`` keeps the timing open with these figures. On this
machine's eight cores, CI runs both benches in parallel with the rest.
