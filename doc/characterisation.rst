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

Beside each of these finger tables there is a cascode table, which holds
M2 as it sits in the stage (see "The cascode table" below). The sizer
takes M1 from the finger table and M2 from the cascode table.

Running it
----------

``make characterise`` writes all 11 finger tables and their 11 cascode
tables to ``sitvane/data/``. It runs::

    .venv/bin/sitvane characterise --all-corners

which characterises the pairs one after the other and prints the wall
time of each pair and of the whole. Each finger table is named after its
pair by ``characterise.default_table(process, temp)``, with ``m`` standing
for a minus sign, and each cascode table by
``characterise.default_cascode_table(process, temp)``, for example
``sg13_lv_nmos_cascode_ss_m40.csv``. Code that needs the tables of a
corner takes the pairs from ``characterise.corner_pairs()``, which reads
the limits file through ``sitvane.bias.read_corners()`` and drops the
repeated pairs, and reads both tables of a pair with
``characterise.load(process, temp)``.

A single pair is written by naming its corner and temperature::

    .venv/bin/sitvane characterise --corner ss --temp 85

``--out`` sends the finger table to another file, and the cascode table
then goes beside it with ``_cascode`` added to the name, unless
``--cascode-out`` names its own file. Note that ``--all-corners`` refuses
``--corner``, ``--temp``, ``--length``, ``--out`` and ``--cascode-out``,
because it always writes the 22 default tables whole.

Each deck holds eight bias points of one length and runs in its own
folder under ``build/characterise/``, with one ngspice thread. The decks
are kept small because every noise run evaluates the noise of every
device in its deck. In one timing run of ``characterise.measure`` on one
core, the 61 points of 0.13 um at the four frequencies took 28.2 s as one
deck and 3.9 s as eight decks of eight. The decks of both tables of a
pair run in parallel, one per core unless ``--jobs`` says otherwise, and
a progress line is printed as each length of each table completes.

We timed one run of ``sitvane characterise --all-corners`` with 8 jobs on
an 8-core machine. It printed 134.2 s for the 11 pairs and 9.7 to 15.2 s
for each pair. The finger tables that it wrote hold the same numbers as
the ones before the cascode table was added, and only their conditions
line changed. We have not timed the run on a 2-core machine since the
cascode table was added. Before it, the finger tables alone took 43.4 s
with 8 jobs and 115.1 s with ``--jobs 2``, so we expect about twice that
on two cores.

What the table holds
--------------------

Each row is one finger at one length, bias and frequency. The first line
names the generator and the command that wrote the file, and the second
line gives the conditions. A finger table has ``bias=finger`` and
``vds_v=0.6`` there. Each table is about 383 kB, and the 11 finger tables
together take 4.2 MB, as do the 11 cascode tables.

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
regenerated in CI. The tests read each of the 11 finger tables and check that
its conditions line names the corner and temperature of its file name,
that it holds the four frequencies and the five lengths, and that it is
smaller than 1 MB. They read each of the 11 cascode tables paired with
its finger table, and check its VDD, its first line and its size in the
same way. A missing or damaged table fails these checks.

The cascode table
-----------------

In the stage, M2 has its gate and drain at VDD and its bulk at VSS, and
its source sits on the cascode node, the drain of M1. The node sits 0.5
to 0.8 V above the bulk, so the body effect and the VDS of M2 both differ
from the finger table. At VGS = 0.5 V and l = 0.13 um at tt and 27 C, for
example, the cascode table gives M2 a gds of 14.32 uS and a source
conductance Re(Yss) of 210.3 uS a finger, where the finger table has
11.18 and 215.6 uS.

The cascode table is written in two steps for each length and group of
eight bias points.

1. A stack deck puts one finger of M2 over one finger of M1. M1 has its
   gate at VGS and its source and bulk at 0. M2 has its gate and drain at
   VDD and its bulk at 0. The operating point gives the cascode node's
   voltage.
2. A second deck runs M2 alone, with gate and drain at VDD, bulk at 0 and
   its source held by a DC source at the node voltage of the first step.
   It takes the operating point, the admittances and the drain noise
   exactly as for the finger table, so every admittance has the other
   terminals and the bulk at AC ground.

The rows are indexed by the VGS of M1, on the same grid of VGS, lengths
and frequencies as the finger table, and the columns are the same. The
drain current is that of the stack, which differs from the finger
table's current at the same VGS because M1's drain is not at 0.6 V. The
sizer takes the current from the finger table and only M2's admittances
and drain noise from the cascode table. VDD is the 1.2 V of the
specification's corners, and a limits file whose corners of one pair
disagree on VDD is refused. The conditions line has ``bias=cascode`` and
``vdd_v=1.2`` in place of the finger table's ``bias=finger`` and
``vds_v=0.6``.

The reader refuses a cascode table that is read as a finger table, and
the reverse, naming the file. ``sitvane.table.pair`` puts the two tables
of a corner together and refuses them unless they share their corner,
temperature, device, lengths, frequencies and bias points. The corner
prediction also refuses a cascode table taken at another VDD than that
of its corner.

A test runs the stack deck ``tests/cases/characterise/cascode_stack.sp``
at tt, 27 C and VGS = 0.5 V, with the cascode node driven by an AC
current. It holds the node voltage to 0.5 to 0.8 V and the stack current,
M2's gds, its source admittance and the drain current that the node
drives in M2 to the cascode table within 1 percent. In the run of
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_characterise.py``
the node sat at 0.634 V, and gds and Yss agreed with the table to the
four digits that the test prints, 14.32 uS and 210.3+35.6j uS. CI
regenerates the 0.13 um part of the tt cascode table at 27 C together
with the finger table and compares it with the committed file within
0.5 percent.

Limits of the table
-------------------

The finger table holds M1 at VDS = 0.6 V. In the stage M1's drain sits
on the cascode node, about 0.6 V above the bulk but moving from corner to
corner, so the sizer's M1 carries an error of its own. We have not tabulated M1
at its own drain voltage. The cascode table holds M2 at the node voltage
that the stack reaches with both transistors of one finger each, which
is the stage's node voltage when M1 and M2 have the same number of
fingers, as they do in the tile.
