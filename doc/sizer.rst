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

The sizing command of ``make size``, run on the committed files at the
tile gain of 28.5 dB after the bias study of that tile, printed these
figures. The figures at tt_27 are at the design frequency.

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
     - 90 fF, 2 pF, 200 kohm
   * - Lg, Ls
     - 14.487 nH, 2.100 nH
   * - Zin with OUT at AC ground, at tt_27
     - 49.66 -5.28j ohm
   * - Lload, Rload
     - 17.719 nH, 1555.2 ohm
   * - Stage gain (Eq. 2), NF (Eq. 3), FoM
     - -4.47 dB, 2.04 dB, 3.423 GHz/mW
   * - Tile voltage gain and NF
     - 28.50 dB and 2.34 dB
   * - Tile voltage gain of the tank alone
     - 39.71 dB
   * - Tile NF without the noise of Rload
     - 2.09 dB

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
     - 27.644 dB
     - ss_wcs_m40 at 2.48 GHz
   * - NF
     - 4.5 dB
     - 3.5 dB
     - 2.874 dB
     - ss_wcs_85 at 2.40 GHz
   * - S11, the worse of the two loads
     - -9 dB
     - -10 dB
     - -11.815 dB
     - ff_bcs_85 at 2.40 GHz

The worst S11 falls under the port on OUT. At ff_bcs_85 the port gives
the -11.815 dB of the table, while the tile in use reads -17.066 dB
there in the prediction.

The sizing moved from 21 fingers at 0.510 V with 80 fF to 29 fingers at
0.490 V with 70 fF when M2 was first taken from the cascode table (see
"Gain error" under "Corner proof"). Both were sized at a tile gain of
22 dB. That first sizing of 29 fingers still read the bias study of the
21-finger tile. ``sitvane bias`` was then run on the 29-finger tile and
``make size`` again, and the point of the 22 dB tile stayed where it
was. Only its figures moved a little. The current target went from
476.9 to 475.2 uA and the worst current from 474.5 to 475.1 uA, the
least gain from 21.008 to 21.004 dB, the worst S11 from -12.631 to
-12.635 dB, and the mirror factor k at tt_27 from 1.155 to 1.154.

The tile gain was then raised to 28.5 dB (see The tile gain). The finger
count and VGS stayed, Cex went from 70 to 90 fF and Rload from 579.7 to
1555.2 ohm. ``sitvane bias`` was run again on the 28.5 dB tile and
``make size`` again until the sizing stopped moving. On the first pass
the length of the reference resistor went from 72.030 to 72.005 um, and
on the second nothing moved.

The stage gain is the transducer gain into a matched 50 ohm output, the
quantity of Eq. 2. It is small because a sub-milliwatt stage of 58 um
has an fT near 9 GHz and Cex lowers it further. The tile does not run
into 50 ohm. Its OUT is a tank of the load inductor and 100 fF, which
alone would give 39.71 dB of voltage gain, and Rload brings that down to
the 28.5 dB asked for.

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
table, so its Sid is used whole. The terms at the chosen point are 0.2038
for Lg, 0.0275 for the gate, 0.0064 for Rbias, 0.0084 for Ls, 0.1750 for
M1 and 0.1780 for M2.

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
committed sizing at 28.5 dB that point has 0.039 nH of Ls, 21 fingers at
0.530 V without Cex, and a FoM of 6.86 against 5.80 GHz/mW, so the floor
costs 15 percent of FoM at tt_27.

**The cascode limit.** The 0.3 limit on w Cx/gm2 was set for the 5.8 GHz
proof cases, where Eq. 2 leaves out the current lost into the cascode
node and stays accurate only below it. At 2.44 GHz it rejects the wide,
low-density points whose S11 holds best over the corners, while the
noise factor already counts M2 through Cx. The sizer therefore keeps it
by default, so that the proof cases stay inside the range where Eq. 2
was proved, and ``--cascode-limit`` sets it or ``--no-cascode-limit``
lifts it. "Current against noise" below gives the cost of the limit at
the 22 dB tile gain.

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

``sitvane bias`` on the 28.5 dB tile gives a sigma of 4.09 percent, so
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
below 1 nH. At the chosen point the centred pair gives -11.815 dB at
ff_bcs_85 under the port, and ff_wcs_85 follows at -11.820 dB in use.
On an earlier sizing of the 22 dB tile, made before S11 counted the
in-use load (Cex 70 fF), centring lowered the worst S11 from -11.06 dB,
with Lg and Ls of the tt_27 match, to -11.67 dB.

The corners cost time, so the sizer takes the candidates there in stages.
It first predicts each at tt_27 over the band, then its supply at every
corner, and only those within the current target and within 0.5 dB of the
gain and NF targets are predicted at every corner with their tt_27 match.
Centring Lg and Ls moves gain and NF by a few tenths of a dB at most,
which the 0.5 dB allows for. The survivors are then centred and checked
in batches of 32, in the order of the ranking, and the first batch that
holds a candidate gives the pick. In the main sizing at 28.5 dB, 4026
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
target of 3.5 dB. The table below was printed at the tile gain of
28.5 dB on the committed inputs, with M2 from the cascode table and the
bias study of the 28.5 dB tile. The last column compares the same worst
NF with the stretch limit of 3 dB.

.. list-table:: Least worst NF for a supply budget at 28.5 dB, with the cascode limit of 0.3
   :header-rows: 1

   * - Budget at ff_bcs_85 (uA)
     - Point
     - Worst NF (dB), ss_wcs_85
     - NF target
     - Supply at ff_bcs_85 and tt_27 (uA)
     - FoM at tt_27 (GHz/mW)
     - Stretch NF
   * - 250
     - 13 fingers, 0.490 V, 130 fF
     - 3.997
     - missed
     - 238.3 and 179.7
     - 1.411
     - missed
   * - 275
     - 15 fingers, 0.490 V, 100 fF
     - 3.595
     - missed
     - 267.9 and 201.5
     - 2.066
     - missed
   * - 300
     - 17 fingers, 0.490 V, 80 fF
     - 3.385
     - held
     - 297.5 and 223.3
     - 2.654
     - missed
   * - 325
     - 18 fingers, 0.490 V, 80 fF
     - 3.318
     - held
     - 312.3 and 234.2
     - 2.768
     - missed
   * - 350
     - 20 fingers, 0.490 V, 80 fF
     - 3.206
     - held
     - 341.9 and 256.0
     - 2.976
     - missed
   * - 375
     - 22 fingers, 0.490 V, 80 fF
     - 3.113
     - held
     - 371.5 and 277.8
     - 3.159
     - missed
   * - 400
     - 20 fingers, 0.500 V, 80 fF
     - 3.048
     - held
     - 396.0 and 297.9
     - 3.317
     - missed
   * - 425
     - 25 fingers, 0.490 V, 90 fF
     - 2.984
     - held
     - 415.9 and 310.6
     - 3.182
     - held
   * - 450
     - 23 fingers, 0.500 V, 90 fF
     - 2.911
     - held
     - 447.2 and 335.9
     - 3.392
     - held
   * - 475
     - 24 fingers, 0.500 V, 90 fF
     - 2.880
     - held
     - 464.2 and 348.5
     - 3.478
     - held
   * - 500 to 550
     - 29 fingers, 0.490 V, 90 fF
     - 2.874
     - held
     - 475.1 and 354.2
     - 3.424
     - held

Above 475 uA the current target of 475.2 uA binds, so the last three
budgets give the same point, which is the committed point. At 475 uA the
committed point, predicted at 475.1 uA, is just over the budget, and a
narrower point of 24 fingers takes its place. At the 22 dB tile gain the
same table held the NF target only from 425 uA up, and its least-NF
point, then the committed one, had a worst NF of 3.322 dB.

At the 22 dB tile gain, on the bias study of the 22 dB tile, the table
without the cascode limit was the same from 350 uA up. Below it wider
points at lower VGS won. 20 fingers at 0.470 V gave 4.151 dB at 250 uA,
22 fingers at 0.470 V gave 4.046 dB at 275 uA, 20 fingers at 0.480 V
gave 3.921 dB at 300 uA and 22 fingers at 0.480 V gave 3.808 dB at
325 uA. At that gain the limit therefore cost noise only at currents
where no point held the NF target anyway. The table without the limit
was not run at 28.5 dB.

**The stretch pair.** The stretch rows ask for an NF of 3 dB and a supply
current of 400 uA, each at all 13 corners. At 28.5 dB and a budget of
400 uA the least worst NF is 3.048 dB, 0.048 dB over 3 dB. The least
budget whose point holds 3 dB is 425 uA, where 25 fingers at 0.490 V
with 90 fF give 2.984 dB and are predicted at 415.9 uA at ff_bcs_85,
15.9 uA over 400 uA. No point of the table holds both, so the committed
point is the least-NF point, as before. It holds the stretch NF with a
predicted 2.874 dB and misses the stretch current with a predicted
475.1 uA at ff_bcs_85. The table is the analysis that keeps
``current_stretch`` on the pending list with its best figure. We tried
three ways to reach both, each a run of the table with one input
changed.

.. list-table:: Attempts at the stretch pair, least worst NF at a 400 uA budget
   :header-rows: 1

   * - Attempt
     - Command
     - Tile gain
     - Worst NF at 400 uA
     - Result
   * - More width at a lower current density
     - ``--current-table --no-cascode-limit``
     - 22 dB
     - 3.538 dB
     - No change at 400 uA. The wider points win only below 350 uA.
   * - A lower-noise input network, Rbias of 400 kohm
     - ``--current-table --network`` with ``rbias_ohm = 400e3``
     - 22 dB
     - 3.521 dB
     - 0.017 dB better, and it doubles the gate's time constant at
       start-up.
   * - A higher tile gain
     - ``--current-table --voltage-gain G``
     - 26, 28, 28.5, 29, 29.5 and 30 dB
     - 3.210, 3.079, 3.048, 3.021, 2.994 and 2.964 dB
     - Rload's share of the noise falls. The prediction meets the pair
       from 29.5 dB up, at 20 fingers and 0.500 V, but the device
       voltage stops the gain at 28.5 dB, where the pair is missed by
       0.048 dB.

The first two attempts ran at 22 dB on the bias study of the 22 dB tile.
The higher gains, all but 28.5 dB, ran on the inputs of the same study,
before ``sitvane bias`` was run on the 28.5 dB tile. The figure at
28.5 dB is that of the table above. On those inputs the unlimited budget
gave 29 fingers at 0.490 V with 100 fF and a worst NF of 2.848 dB at
29 dB, and 2.801 dB at 30 dB.

The tile gain
-------------

The tile's voltage gain is an input of the sizer, ``--voltage-gain``,
and ``make size`` takes its default of 28.5 dB. We set it rather than
search it because Rload trades noise against swing. With the load
inductor tuned to OUT and no Rload, the tank alone would give 39.71 dB
at the chosen point. Rload in parallel brings the gain down to the
target, and its noise adds to the tile's. At the chosen point it raises
the tile NF at tt_27 from 2.09 to 2.34 dB. A higher gain asks for a
larger Rload, whose noise current is smaller, so the NF falls as the
gain rises. At a 400 uA budget the least worst NF goes from 3.538 dB at
22 dB to 3.048 dB at 28.5 dB (see Current against noise).

A higher gain also swings OUT further, so we set the gain as high as the
following bounds allow at the worst corner and band edge, and never
below 15 dB.

.. list-table:: Bounds on the tile gain
   :header-rows: 1

   * - Bound
     - Limit
     - Design margin
     - Bench figure
   * - Input 1 dB point
     - -30 dBm or more
     - 2 dB, so -28 dBm or more
     - ``p1db_dbm`` of ``compression``
   * - Largest limited terminal voltage of M1 and M2 at -30 dBm
     - 1.6 V or less
     - 0.1 V, so 1.5 V or less
     - ``vstress_v`` of ``compression``
   * - Stability factor mu from 0.1 to 20 GHz
     - 1 or more
     - none
     - ``mu_min`` of ``stability``

The benches are described in "Large-signal benches of lna24" and
"Small-signal benches of lna24". To find the gain, we sized the tile at
three gains with ``sitvane size --freq 2.44e9 --rank nf --voltage-gain G``
into scratch files, at 30 dB with ``--supply-budget 400e-6`` as well,
and ran the compression bench, and at 30 dB the stability bench, on
each with the project's bench runner, ``sitvane.bench.run``, one ngspice
thread a run. These runs at 29 and 30 dB are not part of CI, and no
test repeats them. The point at 28.5 dB is the committed one, and the
sign-off run takes both benches to it at all 13 corners.

.. list-table:: Gain study on the schematic, worst over the corners run and the band
   :header-rows: 1

   * - Gain
     - Point
     - Corners run
     - Greatest vstress
     - Least P1dB
     - Least mu
     - Predicted worst NF and supply at ff_bcs_85
   * - 30 dB
     - 20 fingers, 0.500 V, 90 fF, Rload 2128.8 ohm
     - all 13
     - 1.547 V at ff_wcs_85
     - -21.732 dBm at ff_wcs_85
     - 1.0289 at ss_wcs_m40
     - 2.964 dB and 396.0 uA
   * - 29 dB
     - 29 fingers, 0.490 V, 100 fF, Rload 1749.1 ohm
     - ff_bcs_m40, ff_bcs_85, ff_wcs_85
     - 1.509 V at ff_wcs_85
     - -21.335 dBm at ff_wcs_85
     - not run
     - 2.848 dB and 475.1 uA
   * - 28.5 dB
     - 29 fingers, 0.490 V, 90 fF, Rload 1555.2 ohm
     - ff_wcs_85
     - 1.494 V at ff_wcs_85
     - -20.594 dBm at ff_wcs_85
     - 1.0367 at ss_wcs_m40, all 13 in sign-off
     - 2.874 dB and 475.1 uA

The predicted figures at 29 and 30 dB are those of the current table at
that gain on the bias study of the 22 dB tile, and those at 28.5 dB are
the main sizing's. At 28.5 dB the study ran the compression bench at
ff_wcs_85 alone, where both higher gains had their greatest vstress.
The sign-off run of the committed tile gave the same 1.494 V there, and
its figures at every corner are in "Large-signal benches of lna24". The
least mu lies at the 20 GHz top of the sweep both at 30 dB and in
sign-off.

The device voltage binds. The output swings above VDD through the load
inductor, and the largest of the six limited voltages is v(OUT) itself,
the drain-to-bulk voltage VDB of M2, because M2's bulk is at VSS. It is
greatest at ff_wcs_85 and 2.40 GHz. At 30 dB twelve of the 13 corners
read above 1.5 V, and at 29 dB ff_wcs_85 reads 1.509 V. The other two
bounds hold with room even at 30 dB, where the least P1dB is 6.3 dB
above -28 dBm and mu stays above 1.02. We step the gain by 0.5 dB, and
28.5 dB is the highest step whose vstress holds 1.5 V, at 1.494 V.

Raising the gain from 22 to 28.5 dB kept the finger count and VGS, so
the bias, and with it the supply current, stayed where it was, while the
NF fell. The next table gives the two corners that bound the NF and the
current, from the sign-off runs of the two committed tiles on the
schematic.

.. list-table:: Sign-off benches before and after the gain change
   :header-rows: 1

   * - Figure
     - 22 dB tile
     - 28.5 dB tile
   * - NF at ss_wcs_85
     - 3.312 dB
     - 2.858 dB
   * - NF at ff_bcs_85
     - 2.895 dB
     - 2.545 dB
   * - Supply current at ss_wcs_85
     - 308.7 uA
     - 308.665 uA
   * - Supply current at ff_bcs_85
     - 483.4 uA
     - 483.388 uA

On the schematic the 28.5 dB tile holds the stretch NF of 3 dB at all 13
corners, with 2.858 dB at ss_wcs_85 the greatest, where the 22 dB tile
missed it at three of the six 85 C corners. The supply current still
misses the stretch limit of 400 uA at four corners.

Speed
-----

``make speed`` runs ``benches/lna24/speed.py``. It times the main sizing,
from a fresh interpreter, against one ngspice run of the committed tile
at tt_27 (``benches/lna24/single.sp``, which runs the operating point, AC
and noise at 2.44 GHz), three times each, and prints the medians. In its
run on this machine the sizing took 2.57 s and one ngspice run 0.35 s, so
the whole sizing, 13 corners at three frequencies each, costs 7.4 such
runs. That run was made on an earlier sizing of the 22 dB tile, before
S11 counted the in-use load (Cex 70 fF), whose centring took OUT at AC
ground where the present sizer centres under both loads. It is a
benchmark and gates nothing.

The tile's output
-----------------

OUT carries the 100 fF of the next stage, the OUT pad and the output
admittance of the cascode, which the network gives. The load inductor
is the value whose whole model tunes that out at the design frequency.
Rload then sets the voltage gain to the incident wave, v(OUT) over
vs / 2, from the network's own transconductance at the design frequency.
It used to be set from Eq. 2 scaled by the delivery factor, which left
the simulated tile gain at tt_27 0.37 dB below the asked gain. In the
full test run of the present sizing, ``tests/test_band.py`` printed a
gain of 28.490 dB from the gain bench at 2.44 GHz and tt_27, 0.010 dB
below the sizer's 28.500 dB. The target is 28.5 dB by default (see The
tile gain) and must be 15 dB or more, and a target above what the tank
alone gives is refused. The tile NF adds the noise of Rload and of the
load inductor's loss to the stage's noise factor, referred through the
stage transconductance. At the chosen point the noise of Rload raises
the tile NF at tt_27 from 2.09 to 2.34 dB.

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
``tests/test_fom_table.py`` on the 22 dB tile printed these
comparisons at its end, and the full test run of the 28.5 dB tile
printed the same figures. The point of the tile comparisons is the
2.44 GHz proof point, 19 fingers at VGS = 0.520 V with 40 fF, which
``--typical-only`` gives under 0.46 mW. Note that the tests size that
point at a tile gain of 22 dB, their own input, and not at the 28.5 dB
of the committed tile.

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

These figures were printed by the full test run of the present sizing
on this machine, which sized and simulated the three cases in 19.7 s.
An earlier run of
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_proof.py tests/test_corner_proof.py``
on the 22 dB tile printed the same figures. With M2 taken from the
cascode table, the third case moved from 9 fingers at 0.650 V to 7
fingers at 0.700 V. It sizes by the reference's rule, so that Cex stays
at zero and the Miller term is large.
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

The patched proof took 8.9 s in the same run. An unpatched copy, run the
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
cascode node. The least gain then lies within 0.02 dB of the gain bench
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
committed CSV to a fresh run. ``sitvane predict`` on the committed
sizing at 28.5 dB wrote the whole prediction in 1.5 s on this machine.
The corner sizing evaluates many candidates at once with the same code,
and a test holds the worst figures that it accepted to those of
``sitvane predict`` on the file that it wrote.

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
     - 28.227 at 2.48
     - 2.373 at 2.40
     - -16.084 at 2.40
     - -16.084
     - -16.783
   * - ss_wcs_m40
     - 256.8
     - 27.644 at 2.48
     - 2.202 at 2.48
     - -12.737 at 2.48
     - -14.175
     - -12.737
   * - ss_bcs_m40
     - 304.0
     - 27.724 at 2.48
     - 2.137 at 2.40
     - -12.983 at 2.40
     - -12.983
     - -15.566
   * - ss_wcs_85
     - 307.1
     - 27.733 at 2.48
     - 2.874 at 2.40
     - -15.484 at 2.48
     - -18.191
     - -15.484
   * - ff_bcs_85
     - 475.1
     - 28.700 at 2.48
     - 2.540 at 2.40
     - -11.815 at 2.40
     - -11.815
     - -17.066
   * - ff_wcs_85
     - 407.3
     - 28.667 at 2.48
     - 2.520 at 2.48
     - -11.820 at 2.48
     - -15.628
     - -11.820

The greatest S11 is the worse of the two loads. The port and in-use
columns are each the worst of their load in the band. The figures are
those of ``sitvane predict`` on the committed sizing, the prediction
that ``make size`` wrote after the bias study of the 28.5 dB tile, and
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
     - 28.227 and 28.214
     - 2.373 and 2.365
     - -16.084 and -16.062
   * - ss_wcs_85
     - 307.1 and 308.7
     - 27.733 and 27.721
     - 2.874 and 2.857
     - -15.484 and -15.553
   * - ff_bcs_85
     - 475.1 and 483.4
     - 28.700 and 28.716
     - 2.540 and 2.544
     - -11.815 and -11.742
   * - ss_wcs_m40
     - 256.8 and 256.0
     - 27.644 and 27.634
     - 2.202 and 2.151
     - -12.737 and -12.722

The figures of this section were printed by the full test run of the
present sizing, the 28.5 dB tile, on this machine, unless a table says
otherwise.

The next table splits the S11 of the same corners into its two loads, each
the worst in the band. The predicted figures are those of ``sitvane
predict`` on the committed sizing. The simulated ones are those of the
sparam bench in the sign-off run of the present sizing. Its worse load
equals the S11 of the table above at three corners and reads 0.001 dB
higher at ss_wcs_m40, -12.721 against -12.722 dB.

.. list-table:: S11 under both loads, predicted and simulated
   :header-rows: 1

   * - Corner
     - Port on OUT (dB)
     - In use (dB)
   * - tt_27
     - -16.084 and -16.062
     - -16.783 and -16.795
   * - ss_wcs_85
     - -18.191 and -18.286
     - -15.484 and -15.553
   * - ff_bcs_85
     - -11.815 and -11.742
     - -17.066 and -16.698
   * - ss_wcs_m40
     - -14.175 and -14.135
     - -12.737 and -12.721

.. list-table:: Change from tt_27, predicted and simulated
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
   * - ss_wcs_85
     - -0.495 and -0.492
     - +0.501 and +0.493
   * - ff_bcs_85
     - +0.472 and +0.502
     - +0.166 and +0.180
   * - ss_wcs_m40
     - -0.583 and -0.579
     - -0.171 and -0.213

Every figure lies inside its window. The largest error of a change is
0.042 dB of NF at ss_wcs_m40, against 0.2 dB, and 0.030 dB of gain at
ff_bcs_85, against 0.3 dB. The supply current at ff_bcs_85 reads 1.7
percent above the prediction, which the current margin's factor of 1.05
covers. The predicted S11 lies within 0.08 dB of the bench at each of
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
     - 28.211 and 27.721
     - 2.571 and 2.857
     - +0.475 and -0.294
     - Supply, S11, change of gain, change of NF
   * - ff_bcs_85
     - 354.4 and 483.4
     - 27.799 and 28.716
     - 2.691 and 2.544
     - -0.931 and +0.138
     - Supply, change of gain
   * - ss_wcs_m40
     - 333.5 and 256.0
     - 28.197 and 27.634
     - 2.178 and 2.151
     - +0.549 and +0.018
     - Supply, change of gain

The patched copy fails at all three corners, while the unpatched
prediction passes at all four. The supply current catches the patch
everywhere, because the bias point that sets it follows from the
corner's device table. The absolute gain and NF stay inside their
windows, so apart from S11 at ss_wcs_85, where the patched prediction
reads -12.756 dB against -15.553 dB, only the windows on supply and on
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
     - 437.7 and 436.7 uA
     - 379.4 and 378.3 uA
     - 564.3 and 565.2 uA
     - 337.2 and 335.2 uA
   * - 40 fingers, VGS 0.48 V, Cex 40 fF
     - 405.4 and 408.6 uA
     - 351.2 and 353.2 uA
     - 548.2 and 559.1 uA
     - 290.2 and 289.2 uA

In an earlier run of the same check, with k held at the study's value
and the study taken on a tile of 20 fingers, the sizer's current at tt_27
lay 4.2 percent above the bench at 12 fingers and 3.3 percent below it at
28 fingers, outside the window, because k falls as VGS rises. Moving k
with the table's gds/id, as above, brought both within 0.5 percent. The
study is now of 29 fingers, so the wide tile of the check is 40 fingers.
In the full test run of the present sizing the sizer's current at tt_27
lies 0.2 percent above the bench at 12 fingers and 0.8 percent below it
at 40 fingers.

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
     - Before, 21 fingers at 22 dB (dB)
     - 29 fingers at 22 dB (dB)
     - Now, 29 fingers at 28.5 dB (dB)
     - Now, predicted and simulated (dB)
   * - tt_27
     - +0.165
     - +0.007
     - +0.014
     - 28.227 and 28.214
   * - ss_wcs_85
     - +0.140
     - +0.005
     - +0.012
     - 27.733 and 27.721
   * - ff_bcs_85
     - +0.095
     - -0.025
     - -0.016
     - 28.700 and 28.716
   * - ss_wcs_m40
     - +0.228
     - +0.001
     - +0.010
     - 27.644 and 27.634

The errors before were printed as ``gain error`` lines by
``.venv/bin/python -m pytest -q tests/test_corner_proof.py tests/test_predict.py -p no:cacheprovider``
on the sizing of 21 fingers at 0.510 V with 80 fF, with M2 taken from the
finger table. The errors of the 22 dB tile of 29 fingers were printed the
same way by
``.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_proof.py tests/test_corner_proof.py``
on that sizing, after the bias study of the 29-finger tile. The errors
now were printed by the full test run of the present sizing, the 28.5 dB
tile. Note that the first two columns are of different tiles, because
the sizer moved the point once M2 came from the cascode table.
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
the bulk. ``sitvane bias`` on the 28.5 dB tile puts that node 0.58 to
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
error that remains is -0.016 dB at ff_bcs_85, where the node sits
furthest from 0.6 V, at 0.704 V in ``sitvane bias`` on the 28.5 dB
tile.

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
  own drain voltage, which leaves the least gain up to 0.02 dB from the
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
