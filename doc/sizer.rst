The sizer
=========

Sitvane sizes the inductively degenerated cascode stage by the method of
*Design Optimization of a One-Stage Low Noise Amplifier below 20 GHz in
65 nm CMOS Technology*, sections II and III. It scores finger count,
gate bias and Cex by the figure of merit

    FoM = G f / ((F - 1) P),

with G from Eq. 2, F from Eq. 3 and P from Eq. 4 of the reference, all
taken on the characterised ``sg13_lv_nmos`` finger rather than on
analytic device models. It then sizes the tile's output for a voltage
gain. The reference sizes at one corner and one frequency. The tile must
meet its rows from 2.40 to 2.48 GHz at the 13 corners of the
specification, so the sizer takes every candidate to those corners and
keeps only those that hold each binding row with a design margin.

The main command sizes the 2.44 GHz stage of ``lna24`` and then predicts
the sized tile at every corner::

    make size
    # which runs
    .venv/bin/sitvane size --freq 2.44e9 --rank nf
    .venv/bin/sitvane predict

It writes ``sizing/lna24.toml``, which the schematic writer and the
layout generator read, ``sizing/lna24_sized.sp``, the sized stage and
its load as subcircuits for benches, and ``sizing/lna24_prediction.csv``.
Each file names its command in the first line.

With ``--rank nf`` the sizer takes the candidate of least worst NF among
those that hold every binding row with its margin. Without it, the FoM
at tt_27 and 2.44 GHz ranks the candidates, as the reference does, and
``--power-cap`` caps the power from VDD at tt_27. We commit the
least-NF point because the current-against-noise table below shows that
the NF falls with current all the way to the current margin, and the
wake-up receiver needs the noise more than the last 10 uA.

The chosen point
----------------

The sizing command of ``make size``, run on the committed files after
the bias study of the 29-finger tile, printed these figures. The figures
at tt_27 are at the design frequency.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Quantity
     - Value
   * - M1 and M2, each
     - 29 fingers of 2 um by 0.13 um
   * - VGS
     - 0.490 V
   * - Core and supply current at tt_27
     - 316.4 uA and 354.2 uA
   * - Mirror factor k and ratio
     - 1.154 and 8.37
   * - Power from VDD at tt_27
     - 0.425 mW
   * - Cex, Cdc, Rbias
     - 70 fF, 2 pF, 200 kohm
   * - Lg, Ls
     - 15.648 nH, 1.947 nH
   * - Zin with OUT at AC ground, at tt_27
     - 51.98 -3.08j ohm
   * - Lload, Rload
     - 17.677 nH, 579.7 ohm
   * - Stage gain (Eq. 2), NF (Eq. 3), FoM
     - -3.98 dB, 2.09 dB, 3.702 GHz/mW
   * - Tile voltage gain and NF
     - 22.00 dB and 2.71 dB
   * - Tile NF without the noise of Rload
     - 2.14 dB

The sizer's Zin takes OUT at AC ground, so it stands for neither of the
two loads on OUT that S11 counts (see The corner prediction).

The same run printed each binding row at its worst corner and band edge.

.. list-table:: Binding rows of the committed sizing, as the sizer predicts them
   :header-rows: 1

   * - Row
     - Limit
     - Design target
     - Worst
     - Where
   * - Supply current
     - 550 uA
     - 475.2 uA
     - 475.1 uA
     - ff_bcs_85
   * - Voltage gain
     - 12 dB
     - 15 dB
     - 21.004 dB
     - ss_bcs_m40 at 2.48 GHz
   * - NF
     - 4.5 dB
     - 3.5 dB
     - 3.322 dB
     - ss_wcs_85 at 2.48 GHz
   * - S11, the worse of the two loads
     - -9 dB
     - -10 dB
     - -12.635 dB
     - ss_wcs_m40 at 2.48 GHz

The worst S11 falls under the load in use. At ss_wcs_m40 the tile in use
gives the -12.635 dB of the table, while the port's worst in the band
there is -13.358 dB.

The sizing moved from 21 fingers at 0.510 V with 80 fF to the point above
when M2 was first taken from the cascode table (see "Gain error" under
"Corner proof"). That first sizing of 29 fingers still read the bias
study of the 21-finger tile. ``sitvane bias`` was then run on the
29-finger tile and ``make size`` again, and the point stayed where it
was. Only its figures moved a little. The current target went from
476.9 to 475.2 uA and the worst current from 474.5 to 475.1 uA, the
least gain from 21.008 to 21.004 dB, the worst S11 from -12.631 to
-12.635 dB, and the mirror factor k at tt_27 from 1.155 to 1.154.

The stage gain is the transducer gain into a matched 50 ohm output, the
quantity of Eq. 2. It is small because a sub-milliwatt stage of 58 um
has an fT near 9 GHz and Cex lowers it further. The tile does not run
into 50 ohm. Its OUT is a tank of the load inductor and 100 fF, which
alone would give 39.8 dB of voltage gain, and Rload brings that down to
the 22 dB asked for.

How a point is scored
---------------------

A point is a finger count N, a VGS of the table and a Cex. M1 and M2 are
both N fingers, so M2 carries the same current density as M1, and each
transistor is N copies of one tabulated finger. M1 is the finger of the
finger table at VGS. M2 is the finger of the cascode table at the same
VGS of M1, which has its gate and drain at VDD and its source on the
cascode node, as in the tile. Each table gives the full admittance
matrix of gate, drain and source with the bulk as reference, so Ls in
the M1 source and the M2 source on the cascode node are both described
without a two-port approximation. M1's current, gm, Cgs and Cgd, which
Eq. 2 and the power take, come from the finger table alone.

**Input network.** From the port, the signal passes the external Lg, the
RFIN pad and the bottom plate of Cdc to ground, Cdc itself, and reaches
the M1 gate. Cex sits between gate and source, Rbias and the capacitance
that the bias cell puts at the gate go from the gate to AC ground, Ls
goes from the source to ground, and the M1 drain sees the source
admittance of M2. The search solves Ls and Lg together so that the port
sees 50 ohm at the design frequency with OUT at AC ground. Lg cancels the
imaginary part and Ls raises the real part, and both are solved with the
whole inductor model, shunt included. The corner sizing later moves both
for the loads that OUT really sees. With 100 fF more at the gate, Ls
grows 4.89 times at the 2.44 GHz proof point below, which is why the pad
and plate must be in this network.

**Gain.** Eq. 2 gives

    G = 1/4 (gm1 / (w (Cgs1 + Cex + Cgd1 (1 + gm1/gm2))))^2,

which assumes that the port current at match, vs / 2 Rs, flows into the
composite transistor of M1 and Cex. In this stage the pad, the Cdc plate
and the losses of Lg take part of that current, so we multiply Eq. 2 by
the square of the ratio of the current that reaches M1 and Cex in the
network solution to vs / 2 Rs. At the 2.44 GHz proof point the result is
-1.90 dB against -2.16 dB for the network's own gain.

**Noise factor.** Eq. 3 adds to 1 the loss of Lg and the real part of the
gate, the drain noise of M1 and the drain noise of M2, each referred to
the port. We solve the same network for each source, so that each term
is its noise at the output over the noise of the port's 50 ohm at 290 K.
The drain noise of M1 comes from the finger table and that of M2 from
the cascode table. The table's Sid was taken with the gate shorted, so
for M1 it includes the gate-resistance noise through gm, and we take
that share out before adding the gate resistance as its own source in
series with the gate. M2's gate is at AC ground in the tile as in its
table, so its Sid is used whole. The terms at the chosen point are 0.232
for Lg, 0.031 for the gate, 0.008 for Rbias, 0.007 for Ls, 0.159 for M1
and 0.182 for M2.

**Power.** P is VDD times the supply current. The sizer adds the
reference branch of the bias mirror to the core current. M1 of N fingers
carries (N/N3) k times the reference current, where N3 is the finger
count of the diode-connected M3 in ``sizing/bias.toml`` and k is the M1
current per finger over the M3 current per finger. The bias study
measures k at every corner on the drawn tile
(``sitvane/data/bias_corners.csv``, ``doc/bias.rst``). k is not 1,
because M3 sits at VDS = VGS and M1 near 0.6 V, and the short channel's
drain-induced current makes M1 carry more. For a candidate at another
VGS we move k by the same effect, taken from the table,

    k(VGS) = k0 exp(g(VGS) (Vd - VGS) - g(V0) (Vd0 - V0)),

where g is gds/id of the table, V0 and Vd0 are the gate and drain
voltages of M1 in the study, and Vd = Vd0 + V0 - VGS, since the M2 gate
sits at VDD and the M1 drain falls as far as VGS rises. At the chosen
point k is 1.154, and a reference branch of 37.8 uA takes 11 percent of
the supply. A narrow candidate pays a larger share. At 4 fingers the
reference takes about half of the supply, which is why the 5.8 GHz case
below under the cap carries only 187 uA in its core.

The reference resistor is then drawn for that reference current. Its
headroom is VDD less VGS and the header drop, which the study measures
and which we scale with the current.

The search at tt_27
-------------------

The search scores every point with N from 1 to 128, VGS at each of the
61 values of the table and Cex from 0 to 500 fF in 10 fF steps, and
keeps the best FoM. Ties in FoM go to the point of less power, then fewer
fingers, then lower VGS and less Cex, so the order of the grid never
decides.

Cex is searched at every power. The reference adds Cex only when the best
point without it breaks the power cap, as the trade of its section III,
where Cex holds the power down and Ls and gain are given up for it. On
this device the best FoM uses Cex even without a cap. With no cap and no
corner check, the search gives 45 fingers at VGS = 0.590 V with 90 fF at
9.77 GHz/mW, and the reference's rule 74 fingers at VGS = 0.530 V without
Cex at 8.73 GHz/mW. The finger counts, Cex and FoM are those that
``tests/test_corner_search.py`` printed in the full test run of the
present sizing. The two VGS come from an earlier call of ``sizer.size``,
made before the bias study was run again on 29 fingers. The sizer prints
the answer of the reference's rule beside the best FoM with every
sizing, and ``--typical-only --reference-rule`` sizes by that rule.

A point is rejected, and its reason counted in the printed table, for
these reasons.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Reason
     - Why
   * - Over the power cap
     - The supply current at tt_27 times VDD exceeds ``--power-cap``.
   * - Supply at tt_27 above the current target
     - tt_27 is one of the corners, so a point that already breaks the
       current target there cannot hold the current row.
   * - w Cx/gm2 above its limit
     - The limit is an option, described below.
   * - Re(Zin) above 50 ohm at Ls = 0
     - The port already sees more than 50 ohm, and no Ls can bring it
       down.
   * - Lg would need Q(L) of zero or less, or would lie past its
       self-resonance
     - The inductor model cannot give the reactance that the input needs.
   * - The input is inductive before Lg
     - No inductor can resonate it.
   * - No Ls gives 50 ohm
     - The real part stays below 50 ohm up to the largest Ls of the model.
   * - Ls or Lg below 1 nH
     - A bond wire alone is about 1 nH, so no external part can be
       smaller.

The 1 nH floor is ours, and at 2.44 GHz it binds. The real input part of
a small device with little Cex is already close to 50 ohm, so many of the
best points would need far less than 1 nH of Ls. The sizer keeps the
figures of the points that only the floor rejects and prints an
"Ls floor binds" line when the best of them beats the best FoM. In the
committed sizing that point has 0.039 nH of Ls, 21 fingers at 0.530 V
without Cex, and a FoM of 6.86 against 5.80 GHz/mW, so the floor costs
15 percent of FoM at tt_27.

**The cascode limit.** The 0.3 limit on w Cx/gm2 was set for the 5.8 GHz
proof cases, where Eq. 2 leaves out the current lost into the cascode
node and stays accurate only below it. At 2.44 GHz it rejects the wide,
low-density points whose S11 holds best over the corners, while the
noise factor already counts M2 through Cx. The sizer therefore keeps it
by default, so that the proof cases stay inside the range where Eq. 2
was proved, and ``--cascode-limit`` sets it or ``--no-cascode-limit``
lifts it. The current-against-noise table below is given both ways.

Sizing for the worst corner
---------------------------

A candidate of the search is accepted only when each binding row holds at
its worst corner and band edge with the design margin of
``sizing/margins.toml``. The margins cover the prediction's error and
the move that mismatch and extraction add. They are design targets of
the sizer and never change a limit of the specification, which the sizer
reads from ``signoff/lna24.limits.toml``.

.. list-table:: Design margins
   :header-rows: 1

   * - Row
     - Margin
     - Why
   * - Supply current
     - the limit over 1.05 (1 + 2.5 sigma)
     - 1.05 is the corner proof's window on current. Sigma is the
       spread of the supply current over 30 fixed-seed mismatch samples
       at ff_bcs_85, which ``sitvane bias`` runs and writes to
       ``sitvane/data/bias_mismatch.csv``. The worst of 30 samples sits
       near 2 sigma.
   * - Voltage gain
     - 3 dB
     - The corner proof's 1.5 dB window and the loss of the layout.
   * - NF
     - 1 dB
     - The proof's 0.7 dB window and the layout's parasitics.
   * - S11
     - 1 dB
     - Lg and Ls are centred again on the extracted tile, so before that
       S11 only has to hold over the corners.

``sitvane bias`` on the present sizing gives a sigma of 4.09 percent, so
the current target is 550 uA over 1.05 (1 + 2.5 x 0.0409) = 1.157, or
475.2 uA.

For each candidate, the sizer draws the parts as the cells would draw
them, Cex and Cdc as square ``cap_cmim`` plates, the reference resistor
and Rload as rppd of the sizing's widths, and predicts the tile at the 13
corners and at 2.40, 2.44 and 2.48 GHz, as ``sitvane predict`` does (see
The corner prediction). Lg and Ls are fixed parts, so one pair must serve
every corner and both loads on OUT. The sizer chooses them for the least
worst S11 over the band, the corners and the two loads, while Re(Zin) at
tt_27 and the design frequency stays within 5 ohm of 50 ohm under each
load. It tries Lg from 0.92 to 1.08 and Ls from 0.7 to 1.9 times the
tt_27 match, then a finer grid around the best, and neither may fall
below 1 nH. At the chosen point the centred pair gives -12.635 dB at
ss_wcs_m40 in use, and ff_bcs_85 follows at -12.651 dB under the port.
On the sizing before S11 counted the in-use load (Cex 70 fF), centring
lowered the worst S11 from -11.06 dB, with Lg and Ls of the tt_27 match,
to -11.67 dB.

The corners cost time, so the sizer takes the candidates there in stages.
It first predicts each at tt_27 over the band, then its supply at every
corner, and only those within the current target and within 0.5 dB of the
gain and NF targets are predicted at every corner with their tt_27 match.
Centring Lg and Ls moves gain and NF by a few tenths of a dB at most,
which the 0.5 dB allows for. The survivors are then centred and checked
in batches of 32, in the order of the ranking, and the first batch that
holds a candidate gives the pick. In the run of the present sizing 2352
candidates went to every corner and 32 were centred.

When no candidate holds every row with its margin, the sizer prints the
candidate of least shortfall with its missed rows marked, writes nothing
and exits non-zero. The shortfall is the sum over the rows of how far
each misses its target, in dB, with a current counted as the power it
draws. We look for it among the 512 points of least shortfall at tt_27,
take those to the corners, and centre the best 32. With
``--write-shortfall`` the sizer writes that candidate, and the sizing
file names its missed rows in ``[corners] missed_rows``. Each such row
must then stand in ``signoff/pending`` as ``sizing:margin:ROW``, and a
test holds the two together.

``--supply-budget`` adds a cap on the supply current predicted at
ff_bcs_85, which the current-against-noise table uses.

Current against noise
---------------------

For the wake-up receiver the question is how much current buys how much
noise. ``sitvane size --freq 2.44e9 --rank nf --current-table`` prints,
for each supply budget at ff_bcs_85 from 250 to 550 uA in steps of
25 uA, the candidate of least worst NF among those that hold the
current, gain and S11 rows with their margins and whose supply at
ff_bcs_85 stays within the budget. It marks whether the NF holds its own
target of 3.5 dB. The runs below used the 22 dB tile gain unless a row
says otherwise, and were made on the committed inputs, with M2 from the
cascode table and the bias study of the tile of 29 fingers.

.. list-table:: Least worst NF for a supply budget, with the cascode limit of 0.3
   :header-rows: 1

   * - Budget at ff_bcs_85 (uA)
     - Point
     - Worst NF (dB), ss_wcs_85
     - NF target
     - Supply at ff_bcs_85 and tt_27 (uA)
     - FoM at tt_27 (GHz/mW)
   * - 250
     - 13 fingers, 0.490 V, 120 fF
     - 4.664
     - missed
     - 238.3 and 179.6
     - 1.536
   * - 275
     - 15 fingers, 0.490 V, 80 fF
     - 4.164
     - missed
     - 267.9 and 201.5
     - 2.405
   * - 300
     - 17 fingers, 0.490 V, 60 fF
     - 3.940
     - missed
     - 297.5 and 223.3
     - 3.044
   * - 325
     - 18 fingers, 0.490 V, 60 fF
     - 3.860
     - missed
     - 312.3 and 234.2
     - 3.168
   * - 350
     - 20 fingers, 0.490 V, 60 fF
     - 3.721
     - missed
     - 341.9 and 256.0
     - 3.392
   * - 375
     - 22 fingers, 0.490 V, 60 fF
     - 3.618
     - missed
     - 371.5 and 277.8
     - 3.587
   * - 400
     - 20 fingers, 0.500 V, 70 fF
     - 3.538
     - missed
     - 396.0 and 297.9
     - 3.539
   * - 425
     - 25 fingers, 0.490 V, 70 fF
     - 3.477
     - held
     - 415.9 and 310.6
     - 3.610
   * - 450
     - 27 fingers, 0.490 V, 70 fF
     - 3.391
     - held
     - 445.5 and 332.4
     - 3.745
   * - 475
     - 24 fingers, 0.500 V, 70 fF
     - 3.346
     - held
     - 464.2 and 348.5
     - 3.938
   * - 500 to 550
     - 29 fingers, 0.490 V, 70 fF
     - 3.322
     - held
     - 475.1 and 354.2
     - 3.863

Above 475 uA the current target of 475.2 uA binds, so the last three
budgets give the same point, which is the committed point. At 475 uA the
committed point, predicted at 475.1 uA, is just over the budget, and a
narrower point of 24 fingers takes its place.

Without the cascode limit the table is the same from 350 uA up. Below it
wider points at lower VGS win. 20 fingers at 0.470 V give 4.151 dB at
250 uA, 22 fingers at 0.470 V give 4.046 dB at 275 uA, 20 fingers at
0.480 V give 3.921 dB at 300 uA and 22 fingers at 0.480 V give 3.808 dB
at 325 uA. The limit therefore costs noise only at currents where no
point holds the NF target anyway.

**The stretch pair.** The stretch rows ask for an NF of 3 dB and a supply
current of 400 uA, each at all 13 corners. At a budget of 400 uA the
least worst NF is 3.538 dB, above even the binding target of 3.5 dB, so
this method cannot meet the two together at the 22 dB tile gain. The
table is the analysis that keeps ``nf_stretch`` and ``current_stretch``
on the pending list with their best figures. We tried three ways to reach
both, each a run of the table with one input changed.

.. list-table:: Attempts at the stretch pair, least worst NF at a 400 uA budget
   :header-rows: 1

   * - Attempt
     - Command
     - Worst NF at 400 uA
     - Result
   * - More width at a lower current density
     - ``--current-table --no-cascode-limit``
     - 3.538 dB
     - No change at 400 uA. The wider points win only below 350 uA.
   * - A lower-noise input network, Rbias of 400 kohm
     - ``--current-table --network`` with ``rbias_ohm = 400e3``
     - 3.521 dB
     - 0.017 dB better, and it doubles the gate's time constant at
       start-up.
   * - A higher tile gain, 26 and 30 dB
     - ``--current-table --voltage-gain 26`` and ``30``
     - 3.210 and 2.964 dB
     - Rload's share of the noise falls. At 30 dB the prediction meets
       the pair with 0.036 dB to spare, at 20 fingers, 0.500 V and
       90 fF, predicted at 396.0 uA. The compression row decides the
       gain, and its bench is not built, so the gain stays at 22 dB.

Speed
-----

``make speed`` runs ``benches/lna24/speed.py``. It times the main sizing,
from a fresh interpreter, against one ngspice run of the committed tile
at tt_27 (``benches/lna24/single.sp``, which runs the operating point, AC
and noise at 2.44 GHz), three times each, and prints the medians. In its
run on this machine the sizing took 2.57 s and one ngspice run 0.35 s, so
the whole sizing, 13 corners at three frequencies each, costs 7.4 such
runs. That run was made on the sizing before S11 counted the in-use load
(Cex 70 fF), whose centring took OUT at AC ground where the present sizer
centres under both loads. It is a benchmark and gates nothing.

The tile's output
-----------------

OUT carries the 100 fF of the next stage, the OUT pad and the output
admittance of the cascode, which the network gives. The load inductor
is the value whose whole model tunes that out at the design frequency.
Rload then sets the voltage gain to the incident wave, v(OUT) over
vs / 2, from the network's own transconductance at the design frequency.
It used to be set from Eq. 2 scaled by the delivery factor, which left
the simulated tile gain at tt_27 0.37 dB below the asked gain. In a
run of ``tests/test_band.py`` on the present sizing the gain bench gives
21.994 dB at 2.44 GHz and tt_27, 0.006 dB below. The target is 22 dB by
default and must be 15 dB or more, and a target above what the tank
alone gives is refused. The tile NF adds the noise of
Rload and of the load inductor's loss to the stage's noise factor,
referred through the stage transconductance. At the chosen point the
noise of Rload raises the tile NF at tt_27 from 2.14 to 2.71 dB.

Input files
-----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``sitvane/data/sg13_lv_nmos_*.csv``
     - The finger tables and the cascode tables of the 11 MOS corners
       and temperatures, described in ``doc/characterisation.rst``. The
       search at tt_27 reads the two tt_27 tables.
   * - ``models/inductor.lib``
     - The external inductor as a series L and R with 50 fF across both,
       with Q(L) = 40 - 0.5 L/nH and R = 2 pi f0 L/Q(L) at the design
       frequency f0. The sizer reads Q0, k and the shunt from this file,
       and every bench includes it.
   * - ``sizing/network.toml``
     - VDD, the 50 ohm port, the RFIN and OUT pads (30 fF each), Cdc
       (2 pF, between 1 and 2 pF), its bottom plate (0.55 percent of Cdc),
       a gate parasitic beside the bias cell's (none yet), Rbias
       (200 kohm or more) and the 100 fF load. The pad and plate values are estimates until the tile
       is extracted.
   * - ``sizing/bias.toml``
     - The drawn bias, with M3's finger count N3 (four or more), the
       topology and the widths of its resistors.
   * - ``sitvane/data/bias_corners.csv``
     - The bias study of the drawn tile at every corner, from
       ``sitvane bias``. The search at tt_27 reads the tt_27 row and its
       capacitance into the bias cell, the corners every row.
   * - ``sitvane/data/bias_mismatch.csv``
     - The supply current of 30 fixed-seed mismatch samples at
       ff_bcs_85, from ``sitvane bias``, whose sigma sets the current
       margin.
   * - ``sizing/margins.toml``
     - The design margins and the window on Re(Zin) for centring Lg and
       Ls.
   * - ``signoff/lna24.limits.toml`` and ``sitvane/data/passives.csv``
     - The corners and the limits of the binding rows, and the kit's
       resistors and ``cap_cmim`` at every corner.

A missing or damaged file, a negative frequency, a frequency that the
table does not hold, a cap that no point meets, a voltage gain below
15 dB and margins that no candidate meets are each refused with a message
and a non-zero exit, and then no output file is written.

``--typical-only`` sizes at tt_27 alone, as the reference does, with no
corner check. The whole-circuit proof below uses it, since the corner
tables hold only the 2.4 GHz band and 5.8 GHz, and its 2.44 GHz case
runs under the 0.46 mW cap that the committed sizing used before the
corner sizing. ``--stage-current`` and ``--reference-rule`` go with it.
It reads the two tt_27 tables unless ``--table`` names a finger table,
and then takes M2 from that table as well unless ``--cascode-table``
names one.

Checks
------

A run of ``tests/test_sizer.py``, ``tests/test_sizer_spice.py`` and
``tests/test_fom_table.py`` on the present sizing printed these
comparisons at its end. The point of the tile comparisons is the
2.44 GHz proof point, 19 fingers at VGS = 0.520 V with 40 fF, which
``--typical-only`` gives under 0.46 mW.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Comparison
     - Sizer
     - Second simulation or source
     - Bound
   * - FoM recomputed from the gain, NF and power rows of the reference's
       Table 1, worst column
     - +1.66 percent at 5 GHz
     - the table's FoM row
     - 3 percent
   * - Gate impedance at 24 fingers, VGS = 0.5 V, Ls = 2 nH, Cex = 0
     - 128.6 -659.9j ohm
     - 129.7 -657.4j ohm
     - 10 percent each part
   * - The same with Cex = 150 fF
     - 42.0 -242.7j ohm
     - 42.1 -242.3j ohm
     - 10 percent each part
   * - Inductor model against j w Leff + R, five values at 2.44 and 5.8 GHz
     - equal
     - within 1e-13 percent
     - 1 percent
   * - Tile output network, gain and NF
     - 22.00 dB and 2.79 dB
     - 22.00 dB and 2.79 dB
     - 1 dB and 0.5 dB
   * - Whole sized tile, core current, gain and NF
     - 317.3 uA, 22.00 dB, 2.79 dB
     - 320.9 uA, 22.04 dB, 2.78 dB
     - 5 percent, 1 dB, 0.5 dB
   * - Input impedance of the whole sized tile, OUT loaded as in use
     - 50.00 ohm, OUT at AC ground
     - 52.17 +4.44j ohm (S11 -26.3 dB)
     - S11 below -15 dB
   * - cap_cmim plate sides for 50 fF, 150 fF and 2 pF
     - 50, 150, 2000 fF
     - 49.99, 149.95, 1999.8 fF
     - 1 percent

The output-network comparison drives the sized output network in ngspice
from an ideal transconductor of the sizer's gain, with a resistor at
290 K for the stage's own noise, so it checks the tank, Rload and the
referral of their noise. The whole-tile comparison runs the netlist that
the sizer writes, with M1 and M2 as repeated fingers, Cex and Cdc as
``cap_cmim`` and the inductors from the model file.

The planted bug ``tests/faults/noise_factor.patch`` puts F in place of
F - 1 in the FoM. Applied to a copy of the package, it makes the
Table 1 proof miss all seven columns, by -80.8 percent at worst, while an
unpatched copy passes.

Whole-circuit proof
-------------------

The proof holds Eq. 2 and Eq. 3, as the sizer evaluates them, to ngspice
on the whole sized stage. For each case, ``tests/proof.py`` runs the
sizer's command into a folder of its own and simulates the netlist that
it writes, with M1 and M2 as repeated fingers, Cex and Cdc as
``cap_cmim``, Lg and Ls from the model file and the 50 ohm port ahead of
Lg. Eq. 2 is the transducer gain of a stage whose output is matched to
50 ohm, so the benches in ``tests/cases/proof/`` load the M2 drain with a
50 ohm shunt and a 50 ohm port 2. The drain is fed through an ideal
inductor and reaches port 2 through an ideal DC block. These three parts
belong to the bench and never to the stage.

``sparam.sp`` runs ``.sp`` at the design frequency, and the gain is
the squared magnitude of S21. ``noise.sp`` runs ``.noise`` with the source resistor at
290 K. The shunt and port 2 are written without noise there, because they
are the load of the two-port and Eq. 3 leaves them out. Note that their
noise would otherwise add about 2/G to the noise factor, several dB
here. The same deck also runs an AC analysis into the 25 ohm load, which
gives S21 and Zin a second time.

A case passes when the simulated gain lies within 1.5 dB of the
prediction and the simulated NF within 0.7 dB.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 13 13

   * - Case
     - Sized point
     - Gain, predicted and simulated
     - NF, predicted and simulated
     - Re(Zin), sizer and bench
     - Core current, sizer and bench
   * - 2.44 GHz under the 0.46 mW cap
     - 19 fingers, VGS 0.520 V, Cex 40 fF, w Cx/gm2 0.222
     - -1.90 and -2.14 dB
     - 2.30 and 2.29 dB
     - 50.00 and 50.34 ohm
     - 317.3 and 321.0 uA
   * - 5.8 GHz under the 0.46 mW cap
     - 4 fingers, VGS 0.610 V, Cex 0, w Cx/gm2 0.272
     - -8.45 and -8.80 dB
     - 2.92 and 2.91 dB
     - 50.00 and 49.66 ohm
     - 186.5 and 179.6 uA
   * - 5.8 GHz without a cap, by the reference's rule
     - 7 fingers, VGS 0.700 V, Cex 0, w Cx/gm2 0.170
     - -1.28 and -1.78 dB
     - 2.07 and 2.09 dB
     - 50.00 and 48.94 ohm
     - 700.9 and 655.5 uA

These figures were printed by
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_proof.py tests/test_corner_proof.py``
in a run on this machine, which sized and simulated the three cases in
9.0 s. With M2 taken from the cascode table, the third case moved from
9 fingers at 0.650 V to 7 fingers at 0.700 V. It sizes by the
reference's rule, so that Cex stays at zero and the Miller term is large.
At 5.8 GHz under the cap the sizer searched Cex as well, and the best
point it found still had none. In every case the simulated gain is below
the prediction, by 0.24 to 0.50 dB, while the NF agrees within 0.02 dB. The S-parameters from ``.sp``
and the AC run agree to the printed digit, and a deck of two 50 ohm
resistors at 290 K in series gives 3.0103 dB, which is 10 log10(2).

The planted bug ``tests/faults/miller_term.patch`` drops gm1/gm2 from
the input capacitance of Eq. 2. The test applies it to a copy of the
package, sizes the three cases again and runs the proof. The shift is the
patched prediction less the unpatched one at the point that the patched
sizer chose, where Lg and Ls are the same. A case counts only when its
shift is at least 1.5 dB plus its unpatched error, because a smaller
shift could stay inside the window.

.. list-table::
   :header-rows: 1
   :widths: 22 26 13 13 26

   * - Case
     - Patched point
     - Shift
     - Gain, predicted and simulated
     - Verdict
   * - 2.44 GHz under the cap
     - 31 fingers, VGS 0.490 V, Cex 30 fF
     - +2.03 dB
     - -0.04 and -2.11 dB
     - Counted, fails
   * - 5.8 GHz under the cap
     - 4 fingers, VGS 0.610 V, Cex 0
     - +2.30 dB
     - -6.15 and -8.80 dB
     - Counted, fails
   * - 5.8 GHz without a cap
     - 7 fingers, VGS 0.700 V, Cex 0
     - +2.22 dB
     - +0.95 and -1.78 dB
     - Counted, fails

The patched proof took 9.6 s in the same run. An unpatched copy, run the
same way, repeats the unpatched results exactly.

The corner prediction
---------------------

``sitvane predict`` reads a sizing file and computes the drawn tile at
each corner of ``signoff/lna24.limits.toml`` and at 2.40, 2.44 and
2.48 GHz. Lg, Ls and the load inductor keep their sized values and their
loss at the design frequency, as the benches have them. It prints the
supply current and the least gain, the greatest NF and the greatest S11
over the band with the frequency of each, and beside them the greatest
S11 under each load on OUT. It writes them to
``sizing/lna24_prediction.csv``, the two loads as ``s11_port_db`` and
``s11_use_db``.

At each corner the prediction takes

* the finger table and the cascode table of the corner's MOS corner and
  temperature, two of the 22 tables in ``sitvane/data/``
  (``doc/characterisation.rst``),
* the drawn rppd, rhigh and ``cap_cmim`` at the corner's resistor and
  capacitor corner and temperature from ``sitvane/data/passives.csv``,
  so that Cex, Cdc, Rbias, Rload and the reference resistor move as the
  tile's do,
* k and the header drop of the bias study at the corner, and the
  capacitance that the study measures into the bias cell at the M1 gate,
  3.45 fF at tt_27, most of it the end of Rbias over the substrate. The
  search at tt_27 counts the same capacitance.

The bias then follows from the drawn reference resistor. We solve for the
VGS at which N fingers of the corner's table carry (N/N3) k(VGS) times the
current that the resistor passes with VDD less VGS and the header drop
across it. The tile is then solved at that VGS as in the search, with the
source noise at 290 K and every loss at the corner's temperature. The
gain is v(OUT) over half the source EMF with the tank, Rload, the OUT pad
and the 100 fF load at OUT, and the NF adds the noise of Rload and the
load inductor's loss to the stage's. The pad and Cdc plate estimates stay
as the benches carry them. M1 is taken from the corner's finger table.
M2 is taken from the corner's cascode table at the same VGS of M1, so it
has the body bias and VDS that it has in the tile, with its source on the
cascode node. The least gain then lies within 0.03 dB of the gain bench
at the proof corners (see "Gain error" under "Corner proof").

S11 is the worse of two loads on OUT, taken at each frequency before the
worst in the band is picked. In use, OUT carries the load inductor, the
100 fF of the next stage and the 30 fF OUT pad estimate beside the tile's
own Rload. The port case adds the 50 ohm port of a network analyser
behind a 1 nF DC block, as the sparam bench has it. The tile is not
one-way, so the load on OUT moves Zin, and the two cases can differ by
more than a dB at a corner. The prediction solves the input with M2 whole
and OUT as a node of its own under each load, while the gain and NF
are those of the load in use. The sparam bench measures the same two
figures (see "Small-signal benches of lna24", section "The benches").

``make size`` runs the prediction after the sizing, and a test holds the
committed CSV to a fresh run. ``sitvane predict`` on the present sizing
wrote the whole prediction in 0.7 s on this machine. The corner sizing
evaluates many candidates at once with the same code, and a test holds
the worst figures that it accepted to those of ``sitvane predict`` on
the file that it wrote.

.. list-table:: Prediction of the committed sizing, worst in the band
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Least gain (dB at GHz)
     - Greatest NF (dB at GHz)
     - Greatest S11 (dB at GHz)
     - S11, port (dB)
     - S11 in use (dB)
   * - tt_27
     - 354.2
     - 21.777 at 2.48
     - 2.736 at 2.40
     - -16.832 at 2.40
     - -16.832
     - -17.284
   * - ss_wcs_m40
     - 256.8
     - 21.031 at 2.48
     - 2.587 at 2.48
     - -12.635 at 2.48
     - -13.358
     - -12.635
   * - ss_bcs_m40
     - 304.0
     - 21.004 at 2.48
     - 2.472 at 2.40
     - -14.118 at 2.40
     - -14.118
     - -15.247
   * - ss_wcs_85
     - 307.1
     - 21.344 at 2.48
     - 3.322 at 2.48
     - -16.695 at 2.48
     - -17.938
     - -16.695
   * - ff_bcs_85
     - 475.1
     - 22.327 at 2.48
     - 2.890 at 2.40
     - -12.651 at 2.40
     - -12.651
     - -14.907
   * - ff_wcs_85
     - 407.3
     - 22.489 at 2.48
     - 2.903 at 2.48
     - -12.674 at 2.48
     - -14.677
     - -12.674

The greatest S11 is the worse of the two loads. The port and in-use
columns are each the worst of their load in the band. The figures are
those of ``sitvane predict`` on the committed sizing, the prediction
that ``make size`` wrote after the bias study of the 29-finger tile, and
the other seven corners are in the CSV.

Corner proof
------------

``tests/test_corner_proof.py`` runs the sparam, gain, noise and supply
benches of ``benches/lna24/`` on the committed schematic at tt_27 and at
the three proof corners, and holds them to the prediction. A corner
passes when the least gain lies within 1.5 dB, the greatest NF within
0.7 dB and the supply current within 5 percent of the simulated value,
and the greatest S11 within 2 dB where either figure is above -20 dB. On
both sides S11 is the worse of the two loads.
Because a prediction that copied the tt_27 figures to every corner
would already pass those windows, the change from tt_27 to each corner
must also lie within 0.3 dB of the simulated change in gain and 0.2 dB
in NF.

.. list-table:: Corner proof, predicted and simulated
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Least gain (dB)
     - Greatest NF (dB)
     - Greatest S11 (dB)
   * - tt_27
     - 354.2 and 356.6
     - 21.777 and 21.770
     - 2.736 and 2.731
     - -16.832 and -16.745
   * - ss_wcs_85
     - 307.1 and 308.7
     - 21.344 and 21.339
     - 3.322 and 3.311
     - -16.695 and -16.731
   * - ff_bcs_85
     - 475.1 and 483.4
     - 22.327 and 22.352
     - 2.890 and 2.895
     - -12.651 and -12.515
   * - ss_wcs_m40
     - 256.8 and 256.0
     - 21.031 and 21.029
     - 2.587 and 2.541
     - -12.635 and -12.606

The figures of this section were printed by
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_proof.py tests/test_corner_proof.py``
in one run on this machine on the present sizing, unless a table says
otherwise.

The next table splits the S11 of the same corners into its two loads, each
the worst in the band. The predicted figures are those of ``sitvane
predict`` on the committed sizing. The simulated ones are those of the
sparam bench in the sign-off run of the present sizing. Its worse load
equals the S11 of the table above at three corners and reads 0.001 dB
higher at ss_wcs_m40, -12.605 against -12.606 dB.

.. list-table:: S11 under both loads, predicted and simulated
   :header-rows: 1

   * - Corner
     - Port on OUT (dB)
     - In use (dB)
   * - tt_27
     - -16.832 and -16.745
     - -17.284 and -17.286
   * - ss_wcs_85
     - -17.938 and -17.954
     - -16.695 and -16.731
   * - ff_bcs_85
     - -12.651 and -12.515
     - -14.907 and -14.633
   * - ss_wcs_m40
     - -13.358 and -13.325
     - -12.635 and -12.605

.. list-table:: Change from tt_27, predicted and simulated
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
   * - ss_wcs_85
     - -0.433 and -0.431
     - +0.586 and +0.580
   * - ff_bcs_85
     - +0.551 and +0.582
     - +0.154 and +0.163
   * - ss_wcs_m40
     - -0.746 and -0.740
     - -0.150 and -0.190

Every figure lies inside its window. The largest error of a change is
0.040 dB of NF at ss_wcs_m40, against 0.2 dB, and 0.031 dB of gain at
ff_bcs_85, against 0.3 dB. The supply current at ff_bcs_85 reads 1.7
percent above the prediction, which the current margin's factor of 1.05
covers. The predicted S11 lies within 0.14 dB of the bench at each of
the four corners, and the two agree on the worse load everywhere, the
port at tt_27 and ff_bcs_85 and the load in use at the two ss corners.

The planted bug ``tests/faults/corner_tables.patch`` hands the tt_27
table to every corner, while the passives, the study and the temperature
still follow the corner. The test runs the prediction in a patched copy
of the package and holds it to the bench with the same windows, absolute
and as a change from tt_27. The unpatched prediction must pass at every
corner, and the patched copy must fail at one corner at least. At tt_27
the patch changes nothing, so the copy passes there.

.. list-table:: Corner proof under the patch, patched prediction and bench
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Least gain (dB)
     - Greatest NF (dB)
     - Error of the change, gain and NF (dB)
     - Windows missed
   * - ss_wcs_85
     - 328.0 and 308.7
     - 21.822 and 21.339
     - 3.023 and 3.311
     - +0.476 and -0.293
     - Supply, S11, change of gain, change of NF
   * - ff_bcs_85
     - 354.4 and 483.4
     - 21.227 and 22.352
     - 3.129 and 2.895
     - -1.131 and +0.229
     - Supply, change of gain, change of NF
   * - ss_wcs_m40
     - 333.5 and 256.0
     - 21.865 and 21.029
     - 2.483 and 2.541
     - +0.828 and -0.063
     - Supply, change of gain

The patched copy fails at all three corners, while the unpatched
prediction passes at all four. The supply current catches the patch
everywhere, because the bias point that sets it follows from the
corner's device table. The absolute gain and NF stay inside their
windows, so apart from S11 at ss_wcs_85, where the patched prediction
reads -13.303 dB against -16.731 dB, only the windows on supply and on
the change from tt_27 see the patch.

An unpatched copy repeats the prediction exactly.

The same file checks the supply current of two tiles of another width
than the study's. For each, the test writes a sizing of the given point
with ``sizer.at``, draws its bias, writes its cells and runs the supply
bench. The sizer's supply current at tt_27 must lie within 3 percent of
the bench, and the predicted current at the proof corners within
5 percent.

.. list-table:: Supply current of other widths, sizer or prediction and bench
   :header-rows: 1

   * - Point
     - tt_27
     - ss_wcs_85
     - ff_bcs_85
     - ss_wcs_m40
   * - 12 fingers, VGS 0.56 V, Cex 100 fF
     - 437.6 and 436.7 uA
     - 379.4 and 378.3 uA
     - 564.3 and 565.3 uA
     - 337.2 and 335.2 uA
   * - 40 fingers, VGS 0.48 V, Cex 40 fF
     - 405.4 and 408.6 uA
     - 351.1 and 353.3 uA
     - 548.2 and 559.2 uA
     - 290.2 and 289.2 uA

In an earlier run of the same check, with k held at the study's value
and the study taken on a tile of 20 fingers, the sizer's current at tt_27
lay 4.2 percent above the bench at 12 fingers and 3.3 percent below it at
28 fingers, outside the window, because k falls as VGS rises. Moving k
with the table's gds/id, as above, brought both within 0.5 percent. The
study is now of 29 fingers, so the wide tile of the check is 40 fingers.
In a run of ``tests/test_corner_proof.py -k other_width`` the sizer's
current at tt_27 lies 0.2 percent above the bench at 12 fingers and
0.8 percent below it at 40 fingers.

Gain error
~~~~~~~~~~

The corner proof also holds the least gain to a window of its own, 0.1 dB
of the gain bench at each of the four corners, beside the 1.5 dB window.
The prediction now holds it at all four corners. Before M2 was taken from
the cascode table it missed at three, and it read high at all four. At
all four corners the predicted least gain falls at 2.48 GHz, and so does
that of the gain bench in the sign-off run of the present sizing.

.. list-table:: Least gain in the band, prediction less gain bench
   :header-rows: 1

   * - Corner
     - Before, 21 fingers (dB)
     - Now, 29 fingers (dB)
     - Now, predicted and simulated (dB)
   * - tt_27
     - +0.165
     - +0.007
     - 21.777 and 21.770
   * - ss_wcs_85
     - +0.140
     - +0.005
     - 21.344 and 21.339
   * - ff_bcs_85
     - +0.095
     - -0.025
     - 22.327 and 22.352
   * - ss_wcs_m40
     - +0.228
     - +0.001
     - 21.031 and 21.029

The errors before were printed as ``gain error`` lines by
``.venv/bin/python -m pytest -q tests/test_corner_proof.py tests/test_predict.py -p no:cacheprovider``
on the sizing of 21 fingers at 0.510 V with 80 fF, with M2 taken from the
finger table. The errors now were printed the same way by
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_proof.py tests/test_corner_proof.py``
on the present sizing, after the bias study of the 29-finger tile. Note
that the two columns are of different tiles, because the sizer moved the
point once M2 came from the cascode table.
To separate the model from the move, we also ran ``sitvane predict
--sizing`` on the earlier sizing file with the cascode tables, in a
scratch run outside the tests. It gave least gains of 21.604, 21.031,
22.157 and 20.870 dB at the four corners in the order above, within
0.015 dB of the bench figures of that tile, 21.594, 21.023, 22.172 and
20.872 dB.

The term that was missing is the body bias of M2. The gain is the
short-circuit current of the stage into OUT over the whole admittance at
OUT, so we compared each part with scratch ngspice runs of the gain bench
and of its parts, outside the tests, on the 21-finger tile. Rload and the
load inductor matched the prediction, while the admittance into OUT less
those parts, the pad and the 100 fF read 9 to 33 uS above the
prediction's cascode output admittance in its real part. Taking the Y
matrix of one finger of M1 and of M2 at the operating point that each
has in the gain bench reproduced the bench within 0.007 dB at every
corner and frequency, and M2 at its own bias alone lowered the least
gain by 0.16 to 0.19 dB.

M2's source sits on the cascode node, where the finger table has it at
the bulk. ``sitvane bias`` on the present sizing puts that node 0.58 to
0.70 V above the bulk at the four corners, against 0.56 to 0.68 V on the
21-finger tile. On the 21-finger tile at tt_27 and at the same current,
that body bias raised the gds of M2 from 12.9
to 15.4 uS a finger and lowered its source conductance from 240 to
228 uS. The first raises the real part of the output admittance. The
second sends more of the M1 drain current into the capacitance of the
cascode node. The cascode table holds M2 at exactly that bias (see
``doc/characterisation.rst``), and the sizer sets Rload from the output
admittance that it gives, so both the prediction and the sizing follow.

What is left is mostly M1's own drain voltage. The finger table holds M1
at VDS = 0.6 V, while its drain sits on the cascode node. The largest
error that remains is -0.025 dB at ff_bcs_85, where the node sits
furthest from 0.6 V, at 0.704 V in ``sitvane bias`` on the present
sizing.

Limits
------

* The whole-circuit proof runs at tt and 27 C only. The corner proof
  covers three more corners, on the tile's own benches.
* The simulated gain falls below the prediction in all three whole-circuit
  cases. At 5.8 GHz most of the gap comes from the operating point. M2
  has the size and current of M1 and its gate at VDD, so it needs about
  the VGS of M1, and a higher VGS pulls the M1 drain down. It sits at
  0.540 and 0.464 V in the two 5.8 GHz benches, against the finger
  table's 0.6 V. The bench current is then 3.7 and 6.5 percent below the
  sizer's, which alone would cost 0.33 and 0.58 dB of gain if gm follows
  the current. The gain gaps are 0.36 and 0.50 dB. At 2.44 GHz the M1
  drain sits at 0.617 V and the bench current is 1.2 percent above the
  sizer's.
* The finger table takes M1 at VDS = 0.6 V, and M1's current, gm and
  capacitances come from it. The cascode table takes M2 at the node
  voltage of a stack of one finger each, which is that of the tile
  because M1 and M2 have the same finger count. Neither holds M1 at its
  own drain voltage, which leaves the least gain up to 0.03 dB from the
  bench at the proof corners (see "Gain error").
* The corner sizing takes only the candidates of the tt_27 screen within
  0.5 dB of their gain and NF targets to be centred, and centres them in
  batches in the order of the ranking. A candidate that centring would
  move by more than 0.5 dB could be missed. The least shortfall is
  searched among the 512 points of least shortfall at tt_27 only.
* With ``--rank nf`` the pick is the least worst NF of the first batch
  that holds a candidate, which need not be the least of all batches.
* The design margins rest on the corner proof at three corners and on
  the mismatch of the schematic. Extraction is not in them yet.
* The pad capacitances and the Cdc plate are the plan's estimates.
