The sizer
=========

Sitvane sizes the inductively degenerated cascode stage by the method of
*Design Optimization of a One-Stage Low Noise Amplifier below 20 GHz in
65 nm CMOS Technology*, sections II and III. It searches finger count,
gate bias and Cex for the greatest figure of merit under a power cap,

    FoM = G f / ((F - 1) P),

with G from Eq. 2, F from Eq. 3 and P from Eq. 4 of the reference, all
taken on the characterised ``sg13_lv_nmos`` finger rather than on
analytic device models. It then sizes the tile's output for a voltage
gain and predicts the tile's gain and NF.

The main command sizes the 2.44 GHz stage of ``lna24`` under a cap of
0.46 mW on the power from VDD, 383 uA from 1.2 V, and then predicts the
sized tile at every corner::

    make size
    # which runs
    .venv/bin/sitvane size --freq 2.44e9 --power-cap 0.46e-3
    .venv/bin/sitvane predict

It writes ``sizing/lna24.toml``, which the schematic writer and the
layout generator read, ``sizing/lna24_sized.sp``, the sized stage and
its load as subcircuits for benches, and ``sizing/lna24_prediction.csv``.
Each file names its command in the first line.

The cap was 0.48 mW, the 400 uA of the stretch current row, until the
sizer spent current through the measured mirror. At 0.48 mW the search
then chose 20 fingers, and in a ``make signoff`` run of that sizing the
tile drew 526.3 uA at ff_bcs_85 and 567.2 uA in the worst of the 30
mismatch samples there, against the binding 550 uA. At 0.46 mW the worst
sample is 537.1 uA. The stretch row misses at five corners either way.

The chosen point
----------------

``make size`` on the committed files printed this table. The search took
0.8 s of wall time on this machine.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Quantity
     - Value
   * - M1 and M2, each
     - 22 fingers of 2 um by 0.13 um
   * - VGS
     - 0.510 V
   * - Core and supply current
     - 320.7 uA and 373.5 uA
   * - Mirror factor k and ratio
     - 1.104 and 6.07
   * - Power from VDD
     - 0.448 mW
   * - Cex, Cdc, Rbias
     - 40 fF, 2 pF, 200 kohm
   * - Lg, Ls
     - 19.829 nH, 1.038 nH
   * - Lload, Rload
     - 18.647 nH, 429.6 ohm
   * - Stage gain (Eq. 2), NF (Eq. 3), FoM
     - -1.92 dB, 2.28 dB, 5.080 GHz/mW
   * - Tile voltage gain and NF
     - 22.00 dB and 2.76 dB
   * - Tile NF without the noise of Rload
     - 2.30 dB

The stage gain is the transducer gain into a matched 50 ohm output, the
quantity of Eq. 2. It is small because a sub-milliwatt stage of 44 um
has an fT near 9.8 GHz and Cex lowers it further. The tile does not run
into 50 ohm. Its OUT is a tank of the load inductor and 100 fF, which
alone would give 43 dB of voltage gain, and Rload brings that down to
the 22 dB asked for.

How a point is scored
---------------------

A point is a finger count N, a VGS of the table and a Cex. M1 and M2 are
both N fingers, so M2 carries the same current density as M1, and each
transistor is N copies of the table's finger. The table gives the full
admittance matrix of gate, drain and source with the bulk as reference,
so Ls in the M1 source and the M2 source on the cascode node are both
described without a two-port approximation.

**Input network.** From the port, the signal passes the external Lg, the
RFIN pad and the bottom plate of Cdc to ground, Cdc itself, and reaches
the M1 gate. Cex sits between gate and source, Rbias goes from the gate
to AC ground, Ls goes from the source to ground, and the M1 drain sees
the source admittance of M2. We solve Ls and Lg together so that the port
sees 50 ohm at the design frequency. Lg cancels the imaginary part and Ls
raises the real part, and both are solved with the whole inductor model,
shunt included. With 100 fF more at the gate, Ls more than doubles
(4.43 times at the chosen point), which is why the pad and plate must be
in this network.

**Gain.** Eq. 2 gives

    G = 1/4 (gm1 / (w (Cgs1 + Cex + Cgd1 (1 + gm1/gm2))))^2,

which assumes that the port current at match, vs / 2 Rs, flows into the
composite transistor of M1 and Cex. In this stage the pad, the Cdc plate
and the losses of Lg take part of that current, so we multiply Eq. 2 by
the square of the ratio of the current that reaches M1 and Cex in the
network solution to vs / 2 Rs. At the chosen point that factor is
-2.68 dB, and the result lies within 0.2 dB of the network's own gain.

**Noise factor.** Eq. 3 adds to 1 the loss of Lg and the real part of the
gate, the drain noise of M1 and the drain noise of M2, each referred to
the port. We solve the same network for each source, so that each term
is its noise at the output over the noise of the port's 50 ohm at 290 K.
The drain noise comes from the table. The table's Sid was taken with the
gate shorted, so it includes the gate-resistance noise through gm, and
we take that share out before adding the gate resistance as its own
source in series with the gate. The terms at the chosen point are 0.392
for Lg, 0.039 for the gate, 0.017 for Rbias, 0.004 for Ls, 0.123 for M1
and 0.086 for M2.

**Power.** P is VDD times the supply current. The power cap is on the
supply, so the sizer adds the reference branch of the bias mirror to the
core current. M1 of N fingers carries (N/N3) k times the reference
current, where N3 is the finger count of the diode-connected M3 in
``sizing/bias.toml`` and k is the M1 current per finger over the M3
current per finger. The bias study measures k at every corner on the
drawn tile (``sitvane/data/bias_corners.csv``, ``doc/bias.rst``). k is
not 1, because M3 sits at VDS = VGS and M1 near 0.6 V, and the short
channel's drain-induced current makes M1 carry more. For a candidate at
another VGS we move k by the same effect, taken from the table,

    k(VGS) = k0 exp(g(VGS) (Vd - VGS) - g(V0) (Vd0 - V0)),

where g is gds/id of the table, V0 and Vd0 are the gate and drain
voltages of M1 in the study, and Vd = Vd0 + V0 - VGS, since the M2 gate
sits at VDD and the M1 drain falls as far as VGS rises. At the chosen
point k is 1.104, and a reference branch of 52.8 uA takes 14 percent of
the supply. A narrow candidate pays a larger share. At 4 fingers the
reference takes about half of the supply, which is why the 5.8 GHz case
below under the cap carries only 187 uA in its core.

The reference resistor is then drawn for that reference current. Its
headroom is VDD less VGS and the header drop, which the study measures
and which we scale with the current.

The search
----------

The search first scores every point without Cex, with N from 1 to 128 and
VGS at each of the 61 values of the table. If the best of these keeps
within the power cap, it is the answer. If it breaks the cap, or no point
without Cex can be matched, the search scores every point again with Cex
from 0 to 500 fF in 10 fF steps and keeps the best within the cap. This is
the trade of section III of the reference, where Cex holds the power down
and Ls and gain are given up for it. Ties in FoM go to the point of less
power, then fewer fingers, then lower VGS and less Cex, so the order of
the grid never decides.

A point is rejected, and its reason counted in the printed table, for
these reasons.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Reason
     - Why
   * - Over the power cap
     - The supply current times VDD exceeds the cap.
   * - w Cx/gm2 above 0.3
     - Eq. 2 leaves out the current lost into the cascode node, which
       stays small only below this ratio.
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

The 1 nH floor is ours. In a run of the search without it, the 2.44 GHz
point had 0.04 nH of Ls, because the real input part of a small device
with little Cex is already close to 50 ohm. With the floor, the chosen
point sits at 1.16 nH, near the floor.

The tile's output
-----------------

OUT carries the 100 fF of the next stage, the OUT pad and the output
admittance of the cascode, which the network gives. The load inductor
is the value whose whole model tunes that out at the design frequency.
Rload then sets the voltage gain to the incident wave, v(OUT) over
vs / 2. The target is 22 dB by default and must be 15 dB or more, and a
target above what the tank alone gives is refused. The tile NF adds the
noise of Rload and of the load inductor's loss to the stage's noise
factor, referred through the stage transconductance. At the chosen point
Rload costs 0.45 dB of NF.

Input files
-----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``sitvane/data/sg13_lv_nmos_tt_27.csv``
     - The device table, described in ``doc/characterisation.rst``.
   * - ``models/inductor.lib``
     - The external inductor as a series L and R with 50 fF across both,
       with Q(L) = 40 - 0.5 L/nH and R = 2 pi f0 L/Q(L) at the design
       frequency f0. The sizer reads Q0, k and the shunt from this file,
       and every bench includes it.
   * - ``sizing/network.toml``
     - VDD, the 50 ohm port, the RFIN and OUT pads (30 fF each), Cdc
       (2 pF, between 1 and 2 pF), its bottom plate (0.55 percent of Cdc),
       a gate parasitic for the search (none yet), Rbias (200 kohm or more) and the
       100 fF load. The pad and plate values are estimates until the tile
       is extracted.
   * - ``sizing/bias.toml``
     - The drawn bias, with M3's finger count N3 (four or more), the
       topology and the widths of its resistors.
   * - ``sitvane/data/bias_corners.csv``
     - The bias study of the drawn tile at every corner, from
       ``sitvane bias``. The search reads the tt_27 row, the corner
       prediction every row.

A missing or damaged file, a negative frequency, a frequency that the
table does not hold, a cap that no point meets and a voltage gain below
15 dB are each refused with a message and a non-zero exit, and then
neither output file is written.

Checks
------

``make test`` printed these comparisons at the end of its run.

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
     - 128.5 -663.5j ohm
     - 129.7 -657.4j ohm
     - 10 percent each part
   * - The same with Cex = 150 fF
     - 42.0 -243.2j ohm
     - 42.1 -242.3j ohm
     - 10 percent each part
   * - Inductor model against j w Leff + R, five values at 2.44 and 5.8 GHz
     - equal
     - within 1e-13 percent
     - 1 percent
   * - Tile output network at the chosen point, gain and NF
     - 22.00 dB and 2.76 dB
     - 22.00 dB and 2.76 dB
     - 1 dB and 0.5 dB
   * - Whole sized tile at the chosen point, current, gain and NF
     - 320.7 uA, 22.00 dB, 2.76 dB
     - 326.8 uA, 21.71 dB, 2.78 dB
     - 5 percent, 1 dB, 0.5 dB
   * - Port impedance of the whole sized tile
     - 50.00 ohm
     - 52.94 +6.19j ohm (S11 -23.6 dB)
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
|S21| squared. ``noise.sp`` runs ``.noise`` with the source resistor at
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
     - 22 fingers, VGS 0.510 V, Cex 40 fF, w Cx/gm2 0.242
     - -1.92 and -2.13 dB
     - 2.28 and 2.28 dB
     - 50.00 and 50.80 ohm
     - 320.7 and 326.8 uA
   * - 5.8 GHz under the 0.46 mW cap
     - 4 fingers, VGS 0.610 V, Cex 0, w Cx/gm2 0.272
     - -8.02 and -8.45 dB
     - 2.99 and 3.01 dB
     - 50.00 and 50.91 ohm
     - 186.5 and 179.8 uA
   * - 5.8 GHz without a cap
     - 6 fingers, VGS 0.670 V, Cex 0, w Cx/gm2 0.195
     - -2.85 and -3.35 dB
     - 2.34 and 2.38 dB
     - 50.00 and 50.41 ohm
     - 476.7 and 450.2 uA

These figures were printed by ``make test`` in a run on this machine, which
sized and simulated the three cases in 3.1 s. At 5.8 GHz under the cap the
sizer searched Cex as well, and the best point it found still had none.
In every case the simulated gain is below the prediction, by 0.21 to
0.49 dB, while the NF agrees within 0.03 dB. The S-parameters from ``.sp``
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
     - 26 fingers, VGS 0.500 V, Cex 40 fF
     - +1.79 dB
     - -0.31 and -2.23 dB
     - Counted, fails
   * - 5.8 GHz under the cap
     - 4 fingers, VGS 0.610 V, Cex 0
     - +2.30 dB
     - -5.72 and -8.45 dB
     - Counted, fails
   * - 5.8 GHz without a cap
     - 6 fingers, VGS 0.670 V, Cex 0
     - +2.24 dB
     - -0.61 and -3.35 dB
     - Counted, fails

The patched proof took 3.6 s in the same run. An unpatched copy, run the
same way, repeats the unpatched results exactly.

The corner prediction
---------------------

The search sizes at tt_27 and 2.44 GHz, as the reference does, but the
specification judges the tile from 2.40 to 2.48 GHz at 13 corners.
``sitvane predict`` reads a sizing file and computes the drawn tile at
each corner of ``signoff/lna24.limits.toml`` and at 2.40, 2.44 and
2.48 GHz. Lg, Ls and the load inductor keep their sized values and their
loss at the design frequency, as the benches have them. It prints the
supply current and the least gain, the greatest NF and the greatest S11
over the band with the frequency of each, and writes them to
``sizing/lna24_prediction.csv``.

At each corner the prediction takes

* the device table of the corner's MOS corner and temperature, one of
  the 11 tables in ``sitvane/data/`` (``doc/characterisation.rst``),
* the drawn rppd, rhigh and ``cap_cmim`` at the corner's resistor and
  capacitor corner and temperature from ``sitvane/data/passives.csv``,
  so that Cex, Cdc, Rbias, Rload and the reference resistor move as the
  tile's do,
* k and the header drop of the bias study at the corner, and the
  capacitance that the study measures into the bias cell at the M1 gate,
  3.45 fF at tt_27, most of it the end of Rbias over the substrate.

The bias then follows from the drawn reference resistor. We solve for the
VGS at which N fingers of the corner's table carry (N/N3) k(VGS) times the
current that the resistor passes with VDD less VGS and the header drop
across it. The tile is then solved at that VGS as in the search, with the
source noise at 290 K and every loss at the corner's temperature. The
gain is v(OUT) over half the source EMF with the tank, Rload, the OUT pad
and the 100 fF load at OUT, and the NF adds the noise of Rload and the
load inductor's loss to the stage's. The pad and Cdc plate estimates stay
as the benches carry them.

``make size`` runs the prediction after the sizing, and a test holds the
committed CSV to a fresh run. The whole prediction takes 0.3 s.

.. list-table:: Prediction of the committed sizing, worst in the band
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Least gain (dB at GHz)
     - Greatest NF (dB at GHz)
     - Greatest S11 (dB at GHz)
   * - tt_27
     - 373.5
     - 21.288 at 2.48
     - 2.798 at 2.48
     - -12.568 at 2.48
   * - ss_wcs_m40
     - 276.4
     - 20.529 at 2.48
     - 2.536 at 2.48
     - -9.375 at 2.48
   * - ss_wcs_85
     - 324.0
     - 20.751 at 2.48
     - 3.392 at 2.48
     - -13.057 at 2.48
   * - ff_bcs_85
     - 494.2
     - 21.924 at 2.48
     - 3.007 at 2.40
     - -15.410 at 2.40
   * - ff_wcs_85
     - 423.5
     - 21.844 at 2.48
     - 3.090 at 2.48
     - -9.691 at 2.48

The other eight corners are in the CSV.

Corner proof
------------

``tests/test_corner_proof.py`` runs the sparam, gain, noise and supply
benches of ``benches/lna24/`` on the committed schematic at tt_27 and at
the three proof corners, and holds them to the prediction. A corner
passes when the least gain lies within 1.5 dB, the greatest NF within
0.7 dB and the supply current within 5 percent of the simulated value,
and the greatest S11 within 2 dB where either figure is above -20 dB.
Because a prediction that copied the tt_27 figures to every corner
would already pass those windows, the change from tt_27 to each corner
must also lie within 0.3 dB of the simulated change in gain and 0.2 dB
in NF.

.. list-table:: Corner proof, predicted and simulated, from a ``make test`` run on this machine
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Least gain (dB)
     - Greatest NF (dB)
     - Greatest S11 (dB)
   * - tt_27
     - 373.5 and 374.9
     - 21.288 and 21.076
     - 2.798 and 2.812
     - -12.568 and -12.120
   * - ss_wcs_85
     - 324.0 and 324.8
     - 20.751 and 20.574
     - 3.392 and 3.399
     - -13.057 and -12.592
   * - ff_bcs_85
     - 494.2 and 500.7
     - 21.924 and 21.816
     - 3.007 and 3.023
     - -15.410 and -15.514
   * - ss_wcs_m40
     - 276.4 and 275.2
     - 20.529 and 20.224
     - 2.536 and 2.573
     - -9.375 and -8.909

.. list-table:: Change from tt_27, predicted and simulated
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
   * - ss_wcs_85
     - -0.537 and -0.502
     - +0.594 and +0.587
   * - ff_bcs_85
     - +0.636 and +0.740
     - +0.209 and +0.211
   * - ss_wcs_m40
     - -0.758 and -0.852
     - -0.262 and -0.239

Every figure lies inside its window. The largest error of a change is
0.104 dB of gain at ff_bcs_85, against 0.3 dB.

The planted bug ``tests/faults/corner_tables.patch`` hands the tt_27
table to every corner, while the passives, the study and the temperature
still follow the corner. The test runs the prediction in a patched copy
of the package. A case, one corner and one quantity, counts only when the
patch moves its predicted change by at least the window plus its
unpatched error.

.. list-table:: Corner proof under the patch
   :header-rows: 1

   * - Case
     - Shift of the change
     - Error of the change, unpatched and patched
     - Verdict
   * - ss_wcs_85 gain
     - +0.428 dB
     - -0.035 and +0.394 dB
     - Counted, fails
   * - ss_wcs_85 NF
     - -0.235 dB
     - +0.007 and -0.228 dB
     - Counted, fails
   * - ff_bcs_85 gain
     - -1.076 dB
     - -0.104 and -1.180 dB
     - Counted, fails
   * - ff_bcs_85 NF
     - +0.161 dB
     - -0.002 and +0.159 dB
     - Cannot catch the patch, not counted
   * - ss_wcs_m40 gain
     - +0.731 dB
     - +0.094 and +0.825 dB
     - Counted, fails
   * - ss_wcs_m40 NF
     - -0.023 dB
     - -0.023 and -0.047 dB
     - Cannot catch the patch, not counted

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
     - 437.5 and 436.7 uA
     - 379.3 and 378.2 uA
     - 563.5 and 565.3 uA
     - 337.2 and 335.1 uA
   * - 28 fingers, VGS 0.50 V, Cex 40 fF
     - 399.0 and 401.0 uA
     - 346.0 and 347.2 uA
     - 531.8 and 540.2 uA
     - 292.0 and 290.7 uA

In an earlier run of the same check, with k held at the study's value
and the study taken on a tile of 20 fingers, the sizer's current at tt_27
lay 4.2 percent above the bench at 12 fingers and 3.3 percent below it at
28 fingers, outside the window, because k falls as VGS rises. Moving k
with the table's gds/id, as above, brought both within 0.5 percent.

Limits
------

* The whole-circuit proof runs at tt and 27 C only. The corner proof
  covers three more corners, on the tile's own benches.
* The simulated gain falls below the prediction in all three whole-circuit
  cases. At 5.8 GHz most of the gap comes from the operating point. M2
  has the size and current of M1 and its gate at VDD, so it needs about
  the VGS of M1, and a higher VGS pulls the M1 drain down. It sits at
  0.540 and 0.489 V in the two 5.8 GHz benches, against the table's
  0.6 V. The bench current is then 3.6 and 5.6 percent below the
  sizer's, which alone would cost 0.32 and 0.50 dB of gain if gm follows
  the current. The gain gaps are 0.43 and 0.49 dB. At 2.44 GHz the M1
  drain sits at 0.625 V and the bench current is 1.9 percent above the
  sizer's.
* The table takes M2 with its source at the bulk potential and at
  VDS = 0.6 V. In the stage its source sits about 0.6 V above the bulk.
  The whole-tile comparison above includes that error.
* The search scores at tt_27 only and does not use the corner
  prediction. Its input network also leaves out the 3.45 fF that the
  bias cell puts at the gate, which the prediction counts, so the drawn
  tile matches best below 2.44 GHz and its greatest S11 at tt_27 lies
  at 2.48 GHz.
* The pad capacitances and the Cdc plate are the plan's estimates.
