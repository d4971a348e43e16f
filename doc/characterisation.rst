Device characterisation
=======================

The sizer works from a table of one ``sg13_lv_nmos`` finger, 2 um wide,
with ``ng=1`` and ``rfmode=1``. We characterise a single finger because
the kit's ``rfmode=1`` model adds a fixed gate resistance to every
instance and does not divide it by ``ng``. The schematics therefore write
each transistor as repeated one-finger instances, and a transistor of N
fingers is N table entries in parallel. For example, M1 of 24 fingers at
VGS = 0.5 V has 24 times the tabulated gm and Y11.

``sitvane characterise`` writes the tables. It runs ngspice 45 in batch
through spicelib, with the kit's ``.spiceinit`` beside each deck. The
finger sits at VDS = 0.6 V with source and bulk grounded, and the runs
sweep VGS from 0.30 to 0.90 V in 10 mV steps at gate lengths of 0.13,
0.18, 0.25, 0.5 and 1.0 um. The small-signal parts are taken at 2.40,
2.44 and 2.48 GHz, the edges and the centre of the band, and at 5.8 GHz.

There is one table for each MOS corner and temperature that the
specification uses. The 13 corners in ``signoff/lna24.limits.toml`` hold
11 distinct pairs of process and temperature, because the resistor and
capacitor corners do not change the transistor. The pairs are tt at -40,
27 and 85 C, and ss, ff, sf and fs at -40 and 85 C. For example, the
corners ``ss_wcs_m40`` and ``ss_bcs_m40`` share the table
``sg13_lv_nmos_ss_m40.csv``. The tt table at 27 C,
``sg13_lv_nmos_tt_27.csv``, is the default table of the sizer.

Running it
----------

``make characterise`` writes all 11 tables to ``sitvane/data/``. It runs::

    .venv/bin/sitvane characterise --all-corners

which characterises the pairs one after the other and prints the wall
time of each table and of the whole. Each table is named after its pair
by ``characterise.default_table(process, temp)``, with ``m`` standing for
a minus sign. Code that needs the table of a corner takes the pairs from
``characterise.corner_pairs()``, which reads the limits file through
``sitvane.bias.read_corners()`` and drops the repeated pairs.

A single table is written by naming its corner and temperature, and
``--out`` sends it to another file::

    .venv/bin/sitvane characterise --corner ss --temp 85

Note that ``--all-corners`` refuses ``--corner``, ``--temp``,
``--length`` and ``--out``, because it always writes the 11 default
tables whole.

Each deck holds eight bias points of one length and runs in its own
folder under ``build/characterise/``, with one ngspice thread. The decks
are kept small because every noise run evaluates the noise of every
device in its deck. In one timing run of ``characterise.measure`` on one
core, the 61 points of 0.13 um at the four frequencies took 28.2 s as one
deck and 3.9 s as eight decks of eight. The decks of a table run in
parallel, one per core unless ``--jobs`` says otherwise, and a progress
line is printed as each length of each table completes.

We timed the 11 tables on an 8-core machine. All three runs below wrote
the same numbers, and the 2.44 GHz and 5.8 GHz rows of the tt table at
27 C came out identical to those of the earlier two-frequency table. We
have not run the target on the 2-core CI machine, so the two-job run
stands in for it. The times are those that the command prints.

.. list-table::
   :header-rows: 1
   :widths: 46 10 22 22

   * - Command
     - Jobs
     - All 11 tables
     - Each table
   * - ``sitvane characterise --all-corners``, two runs
     - 8
     - 43.4 s and 42.8 s
     - 3.0 to 5.0 s
   * - ``sitvane characterise --all-corners --jobs 2``
     - 2
     - 115.1 s
     - 8.6 to 11.9 s

What the table holds
--------------------

Each row is one finger at one length, bias and frequency. The first line
names the generator and the command that wrote the file, and the second
line gives the conditions. Each table is about 383 kB, and the 11
together take 4.2 MB.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Column
     - Quantity
     - Taken from
   * - ``id_a``, ``gm_s``, ``gds_s``
     - Drain current, transconductance and output conductance
     - Operating point
   * - ``y11``, ``y21``
     - Admittances with the gate driven and drain and source at AC ground
     - AC run
   * - ``y12``, ``y22``
     - Admittances with the drain driven and gate and source at AC ground
     - AC run
   * - ``yss``
     - Admittance into the source with gate and drain at AC ground
     - AC run
   * - ``ysg``, ``ysd``
     - Current into the source with the gate or the drain driven
     - AC run
   * - ``ygs``, ``yds``
     - Current into the gate or the drain with the source driven
     - AC run
   * - ``sid_a2hz``
     - Drain current noise density into an AC short, in A\ :sup:`2`/Hz
     - ``.noise`` through a 1 ohm current-controlled source on the drain

Each admittance has a real column and an imaginary column. The nine
admittances form the full matrix of gate, drain and source with the bulk
as reference, which is what the sizer needs where M1 has Ls in its source
and M2 has its source on the cascode node. For example, the row sums of
that matrix are not zero, because the bulk takes the body-effect current
and the junction currents. The reader, ``sitvane.table.Table``, derives
the rest from them at the chosen frequency.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Quantity
     - Definition
     - Use
   * - Cgg, Cgd, Cgs
     - Im(Y11)/w, -Im(Y12)/w, and their difference
     - Input network and the Miller term
   * - Real input part
     - Re(1/Y11) with the drain shorted
     - Report only, because the sizer uses the complex Y11
   * - fT
     - gm/(2 pi Cgg)
     - Report
   * - Cdd
     - Im(Y22)/w, which M1 puts on the cascode node
     - Cx
   * - Css
     - Im(Yss)/w, which the cascode device puts on the same node
     - Cx

We never use the capacitances that ngspice reports at the operating point
of the OSDI PSP model, because they disagree with the Y-parameters by
about a factor of ten.

``Table.at`` interpolates along VGS with a cubic spline. Length and
frequency are not interpolated, so a request must name a characterised
length and frequency. A VGS outside 0.30 to 0.90 V, or a length or
frequency that the table does not hold, fails with a message that names
the table. A table that is truncated, garbled, of another kit or missing
its conditions is refused when read, with the file and line.

Checks
------

Each kind of figure in the table is compared at one point with a second
simulation or a hand calculation. The figures below are from
``make test`` on the committed tt table, which prints them at the end of
its run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 10 12

   * - Comparison at VGS = 0.5 V, l = 0.13 um, 2.44 GHz
     - Table
     - Second run or hand calculation
     - Difference
     - Bound
   * - 24 one-finger instances in one deck, Re(1/Y11)
     - 7.10 ohm (24 times)
     - 7.10 ohm
     - below 0.1 percent
     - 2 percent
   * - The same, gm
     - 4.394 mS (24 times)
     - 4.396 mS
     - below 0.1 percent
     - 2 percent
   * - fT against the frequency where abs(h21) falls to one
     - 9.04 GHz
     - 9.95 GHz
     - -9.1 percent
     - 10 percent
   * - Sid at VDS = 0 against 4 k T gds
     - 2.450e-24 A\ :sup:`2`/Hz
     - 2.369e-24 A\ :sup:`2`/Hz
     - +3.4 percent
     - 10 percent
   * - Interpolation at VGS = 0.505 V against a direct run
     - all columns
     - all columns
     - below 0.001 percent
     - 2 percent

The fT comparison lands near its bound because gm/(2 pi Cgg) leaves out
the feed-through of Cgd, which adds to abs(Y21) at 9 GHz. The same deck
also checks ID, gm and gds against finite steps of VGS and VDS, the
drain and source admittances against current drive, and Y12 with Y21
and Y22 through the input admittance under a 5 kohm load, each within
2 percent. Current drive of the gate, the drain and the source also gives
the four cross terms, each held to the table within 2 percent. The
24-instance deck also holds one ``ng=24`` instance of the
same width, which shows 46.0 ohm of real input part against 7.10 ohm,
the reason why the schematics repeat single fingers.

CI regenerates the 0.13 um part of the default table at the four
frequencies and compares it with the committed file within 0.5 percent,
so a stale table fails the tests. The other ten tables are not
regenerated in CI. The tests read each of the 11 tables and check that
its conditions line names the corner and temperature of its file name,
that it holds the four frequencies and the five lengths, and that it is
smaller than 1 MB. A missing or damaged table fails these checks.

Limits of the table
-------------------

Css is taken with the source at the bulk potential. In the core, M2 has
its source about 0.6 V above the bulk, so the body effect makes its Css
and its source conductance differ from the tabulated values. M2 also sits
at a VDS other than the 0.6 V of the table. We have not measured either
difference. The whole-circuit proof of the sizer simulates M2 in place,
so its error will include both.
