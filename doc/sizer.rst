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

The main command sizes the 2.44 GHz stage of ``lna24`` under the
0.48 mW that the stretch current row allows, 400 uA from 1.2 V::

    make size
    # which runs
    .venv/bin/sitvane size --freq 2.44e9 --power-cap 0.48e-3

It writes ``sizing/lna24.toml``, which the schematic writer and the
layout generator read, and ``sizing/lna24_sized.sp``, the sized stage and
its load as subcircuits for benches. Both files name the command in their
first line.

The chosen point
----------------

``make size`` on the committed files printed this table. The search took
0.7 s of wall time on this machine.

.. list-table::
   :header-rows: 1
   :widths: 50 30

   * - Quantity
     - Value
   * - M1 and M2, each
     - 16 fingers of 2 um by 0.13 um
   * - VGS
     - 0.540 V
   * - Core and supply current
     - 345.5 uA and 394.6 uA
   * - Power from VDD
     - 0.474 mW
   * - Cex, Cdc, Rbias
     - 50 fF, 2 pF, 200 kohm
   * - Lg, Ls
     - 20.844 nH, 1.163 nH
   * - Lload, Rload
     - 19.683 nH, 403.0 ohm
   * - Stage gain (Eq. 2), NF (Eq. 3), FoM
     - -1.52 dB, 2.20 dB, 5.484 GHz/mW
   * - Tile voltage gain and NF
     - 22.00 dB and 2.68 dB
   * - Tile NF without the noise of Rload
     - 2.23 dB

The stage gain is the transducer gain into a matched 50 ohm output, the
quantity of Eq. 2. It is small because a sub-milliwatt stage of 32 um
has an fT near 12.5 GHz and Cex lowers it further. The tile does not run
into 50 ohm. Its OUT is a tank of the load inductor and 100 fF, which
alone would give 45 dB of voltage gain, and Rload brings that down to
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
core current. ``sizing/bias.toml`` gives the mirror ratio, 7.04 at
present, and the reference branch takes the same share of the supply at
every size. The file holds the plan's starting values and says so until
the bias study measures them.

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
       a gate parasitic (none yet), Rbias (200 kohm or more) and the
       100 fF load. The pad and plate values are estimates until the tile
       is extracted.
   * - ``sizing/bias.toml``
     - The reference current, the mirror ratio and the supply current at
       which they were taken.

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
     - 22.00 dB and 2.68 dB
     - 22.00 dB and 2.68 dB
     - 1 dB and 0.5 dB
   * - Whole sized tile at the chosen point, current, gain and NF
     - 345.5 uA, 22.00 dB, 2.68 dB
     - 344.7 uA, 21.61 dB, 2.73 dB
     - 5 percent, 1 dB, 0.5 dB
   * - Port impedance of the whole sized tile
     - 50.00 ohm
     - 51.86 +5.33j ohm (S11 -25.1 dB)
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
   * - 2.44 GHz under the 0.48 mW cap
     - 16 fingers, VGS 0.540 V, Cex 50 fF, w Cx/gm2 0.188
     - -1.52 and -1.87 dB
     - 2.20 and 2.22 dB
     - 50.00 and 50.63 ohm
     - 345.5 and 344.7 uA
   * - 5.8 GHz under the 0.48 mW cap
     - 6 fingers, VGS 0.630 V, Cex 0, w Cx/gm2 0.241
     - -4.68 and -5.13 dB
     - 2.53 and 2.56 dB
     - 50.00 and 50.79 ohm
     - 338.0 and 323.3 uA
   * - 5.8 GHz without a cap
     - 5 fingers, VGS 0.730 V, Cex 0, w Cx/gm2 0.151
     - -1.65 and -2.29 dB
     - 2.31 and 2.35 dB
     - 50.00 and 49.85 ohm
     - 618.4 and 574.1 uA

These figures were printed by ``make test`` in a CI run on a clean
clone held to two cores, which sized and simulated the three cases in
3.2 s. At 5.8 GHz under the cap the sizer searched Cex as well, and the
best point it found still had none. In every case the
simulated gain is below the prediction, by 0.35 to 0.64 dB, while the NF
agrees within 0.04 dB. The S-parameters from ``.sp`` and the AC run agree
to the printed digit, and a deck of two 50 ohm resistors at 290 K in
series gives 3.0103 dB, which is 10 log10(2).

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
     - 24 fingers, VGS 0.510 V, Cex 40 fF
     - +1.73 dB
     - 0.15 and -1.78 dB
     - Fails, but cannot catch the patch and is not counted
   * - 5.8 GHz under the cap
     - 6 fingers, VGS 0.630 V, Cex 0
     - +2.28 dB
     - -2.40 and -5.13 dB
     - Counted, fails
   * - 5.8 GHz without a cap
     - 5 fingers, VGS 0.730 V, Cex 0
     - +2.20 dB
     - 0.56 and -2.29 dB
     - Counted, fails

The patched proof took 3.3 s in the same run. An unpatched copy, run the
same way, repeats the unpatched results exactly.

Limits
------

* The proof runs at tt and 27 C only.
* The simulated gain falls below the prediction in all three cases. At
  5.8 GHz most of the gap comes from the operating point. M2 has the
  size and current of M1 and its gate at VDD, so it needs about the VGS
  of M1, and a higher VGS pulls the M1 drain down. It sits at 0.523 and
  0.440 V in the two 5.8 GHz benches, against the table's 0.6 V. The
  bench current is then 4.3 and 7.2 percent below the sizer's, which
  alone would cost 0.39 and 0.65 dB of gain if gm follows the current.
  The gain gaps are 0.45 and 0.64 dB. At 2.44 GHz the M1 drain sits at
  0.600 V and the currents agree within 0.3 percent.
* Because the sizer overstates the current at 5.8 GHz, it errs on the
  safe side of the power cap there.
* The table takes M2 with its source at the bulk potential and at
  VDS = 0.6 V. In the stage its source sits about 0.6 V above the bulk.
  The whole-tile comparison above includes that error.
* Only the tt table at 27 C is used. The sizer has not been run on corner
  tables.
* The mirror ratio, the pad capacitances and the Cdc plate are the plan's
  estimates.
