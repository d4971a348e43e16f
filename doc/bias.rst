Bias of the lna24 tile
======================

The tile's current comes from a mirror. M3, the reference device, is a
diode-connected ``sg13_lv_nmos`` of four one-finger instances with the
length and finger width of M1, so the mirror ratio M1:M3 is 29:4 by finger
count. An rppd resistor from VDD, through a PMOS header, sets the reference
current. The M3 gate feeds the M1 gate through Rbias, a 200 kohm rhigh
resistor, and a ``cap_cmim`` decouples the M3 gate to VSS.

``cells/lna24_bias.py`` writes ``cells/lna24_bias.spice`` from the sizing
file, and ``cells/lna24.py`` writes the tile, ``cells/lna24.spice``.

.. list-table:: Ports of ``lna24_bias``
   :header-rows: 1

   * - Port
     - Function
   * - G
     - M1 gate, fed through Rbias and pulled to VSS in power-down
   * - PD
     - Power-down, active high, 1.2 V logic
   * - VDD
     - 1.2 V
   * - VSS
     - Ground

.. list-table:: Parts of ``lna24_bias`` in the present sizing
   :header-rows: 1

   * - Part
     - Device
     - Notes
   * - Header
     - ``sg13_lv_pmos`` 10 um by 0.13 um, gate on PD
     - Drops 7.7 mV at tt_27 in the bias study
   * - Reference resistor
     - rppd 1 um by 72.005 um, 18.57 kohm
     - Length set by the sizer, see below
   * - M3
     - four ``sg13_lv_nmos`` fingers, 2 um by 0.13 um, ``rfmode=1``
     - Diode-connected
   * - Decoupling
     - ``cap_cmim`` 25 um square on the M3 gate
     - About 0.94 pF
   * - Rbias
     - rhigh 0.5 um by 61.665 um, 200 kohm
     - M3 gate to the M1 gate
   * - Pull-down
     - ``sg13_lv_nmos`` 0.5 um by 0.13 um, gate on PD
     - Holds the M1 gate at VSS in power-down

PD high turns the header off and pulls the M1 gate to VSS. The M3 gate then
discharges through M3 and through Rbias into the pull-down.

The cell writer can also draw the M3 drain held at the M1 drain voltage by
an error amplifier. The study below compares the two, and the sizing file
chooses with its ``topology``.

Setting the current
-------------------

The sizer spends a supply current, and ``sitvane size`` sets the reference
resistor so that the tile draws it at tt_27. With N1 fingers of M1 and N3
fingers of M3, the supply current is

    I_supply = I_ref (1 + k N1/N3)

where k is the current per finger of M1 over that of M3. The bias study
below measures k at every corner, and the sizer moves it with VGS, as
described in "The sizer". The resistor sees VDD less VGS and the header
drop, and its rppd length comes from the passives table
``sitvane/data/passives.csv``. In ``make size`` for the present sizing,
316.4 uA of core current at VGS = 0.490 V and k = 1.154 gives
I_ref = 37.8 uA and a supply of 354.2 uA. The headroom of 0.702 V then
asks for 18.57 kohm.

As a hand calculation we take the headroom (0.7042 V) that the study
printed at tt_27, the rppd's 18569 ohm from the passives table, and k from
the device table, exp(gds/id (Vd - VGS)) with the study's M1 gate and
drain voltages, 1.1565 against 1.1592 in the study. That gives 355.9 uA
of supply against 356.6 uA simulated, in a full pytest run of the
present sizing. k is not 1 because M1 sits at a higher VDS than the
diode-connected M3. The tests hold this calculation to 2 percent and the
simulated supply current to the sizer's within 2 percent.

Supply current over the corners
-------------------------------

These figures come from the sign-off run (``make signoff``) of the present
sizing on this machine. signoff holds the schematic to the rows until the
tile has a layout.

.. list-table:: Supply bench and start-up bench on the schematic
   :header-rows: 1

   * - Corner
     - idd_ua
     - idd_pd_na
     - t_on_ns
   * - tt_27
     - 356.6
     - 2.02
     - 2548
   * - tt_m40
     - 321.3
     - 0.05
     - 3054
   * - tt_85
     - 389.5
     - 27.2
     - 2163
   * - ss_wcs_m40
     - 256.0
     - 0.005
     - 4304
   * - ss_wcs_85
     - 308.7
     - 2.68
     - 3053
   * - ff_bcs_m40
     - 403.4
     - 0.48
     - 2030
   * - ff_bcs_85
     - 483.4
     - 135.6
     - 1433
   * - sf_m40
     - 298.8
     - 0.04
     - 3099
   * - sf_85
     - 360.8
     - 19.6
     - 2197
   * - fs_m40
     - 345.1
     - 0.13
     - 3022
   * - fs_85
     - 416.8
     - 50.4
     - 2136
   * - ss_bcs_m40
     - 302.7
     - 0.005
     - 2134
   * - ff_wcs_85
     - 415.4
     - 135.5
     - 2883

The largest current is 483.4 uA at ff_bcs_85 and the smallest 256.0 uA at
ss_wcs_m40, 1.89 to 1. At the fast, hot corner VGS3 falls, which widens the
headroom, the bcs rppd is 10 percent below typical, and the mirror ratio
rises to 9.46 because M1 sits further above VGS3 in VDS.

.. list-table:: Mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst sample
   * - tt_27
     - 348.5 uA
     - 16.6 uA (4.8 percent)
     - 382.3 uA (sample 18)
   * - ff_bcs_85
     - 473.7 uA
     - 19.4 uA (4.1 percent)
     - 512.7 uA (sample 18)

The mean and sigma are those of the 30 values of ``current_mc`` and
``current_mc_hot`` that the sign-off run of the present sizing wrote to
``spec/values.csv``, with the sigma of a sample (divided by 29). Every
schematic item of ``current``, ``current_mc`` and ``current_mc_hot``
passes against 550 uA, and the worst sample at ff_bcs_85 leaves 37.3 uA.
``sitvane bias`` on the present sizing samples the same 30 seeds at
ff_bcs_85 into ``sitvane/data/bias_mismatch.csv``, which the sizer's
current margin reads. Their mean of 473.7 uA, sigma of 19.4 uA
(4.09 percent) and worst of 512.7 uA equal those of ``current_mc_hot`` to
the printed digit.

Reference branch and mirror ratio
---------------------------------

``sitvane bias`` runs the drawn tile in ngspice at the 13 corners of the
limits file, with a zero-volt probe in series with the reference resistor,
and writes ``sitvane/data/bias_corners.csv``. On the present sizing its
supply currents agree with the sign-off run above to the printed digit. The
mirror ratio is the M1 current over the current in the reference resistor.
The sizer spends supply current and converts it with these figures, and the
study also writes the M1 gate and drain voltages, the header drop and the
capacitance into the bias cell at the M1 gate, 3.45 fF at tt_27, which the
sizer and the corner prediction read. The sizer and the study must be of
the same tile, so when a sizing moves the finger count, we write the cells,
run the study and size again until it stops moving. A test holds the
study's finger count to the sizing's.

.. list-table:: From ``sitvane/data/bias_corners.csv``
   :header-rows: 1

   * - Corner
     - Reference current
     - Mirror ratio M1:M3
   * - tt_27
     - 37.9 uA
     - 8.404
   * - tt_m40
     - 36.3 uA
     - 7.844
   * - tt_85
     - 39.3 uA
     - 8.920
   * - ss_wcs_m40
     - 30.9 uA
     - 7.293
   * - ss_wcs_85
     - 33.4 uA
     - 8.240
   * - ff_bcs_m40
     - 43.1 uA
     - 8.370
   * - ff_bcs_85
     - 46.2 uA
     - 9.460
   * - sf_m40
     - 35.0 uA
     - 7.527
   * - sf_85
     - 37.9 uA
     - 8.517
   * - fs_m40
     - 37.6 uA
     - 8.166
   * - fs_85
     - 40.5 uA
     - 9.280
   * - ss_bcs_m40
     - 37.0 uA
     - 7.172
   * - ff_wcs_85
     - 38.5 uA
     - 9.795

Note that the reference branch takes 37.9 uA of the 356.6 uA at tt_27, and
the core 318.7 uA, where the sizer expects 316.4 uA.

Choosing the bias
-----------------

``sitvane bias`` also builds three variants of the bias with the same cell
writer, sets each for the sizer's supply current at tt_27 by scaling its
reference resistor, and runs each at the 13 corners. It writes
``doc/bias_variants.csv``. The gain at ss_wcs_85 follows the core current
there, so we compare the largest supply current with the core current at
ss_wcs_85.

Note that ``doc/bias_variants.csv`` is the record of a full ``sitvane
bias`` run on the committed sizing. The tests run the drawn bias at the 13
corners against ``sitvane/data/bias_corners.csv``, but they do not run the
variants, so CI neither regenerates this file nor compares it with a fresh
run. After a change to the sizing or to the bias writer we run ``sitvane
bias`` again and commit the file with the sizing.

The third variant holds the M3 drain at the M1 drain voltage. An error
amplifier, a PMOS pair with an NMOS mirror load and an rhigh tail switched
by PD, compares the M3 drain with a replica of the M1 drain, one finger as
M2 over one finger as M1 at the M1 gate voltage, and drives the M3 gate. A
long, narrow start-up device lifts the M3 gate while the M3 drain is high,
because the amplifier otherwise rests with no current in it.

We chose the topology on the earlier sizing of 16 fingers at 394.6 uA,
with the figures below. Their mismatch column came from ``signoff sim``
runs that we have not repeated on the present sizing.

.. list-table:: Variants on the earlier sizing, 16 fingers at 394.6 uA at tt_27
   :header-rows: 1

   * - Variant
     - Largest supply current
     - Largest over smallest
     - Core at ss_wcs_85
     - Largest over core at ss_wcs_85
     - Worst of 30 samples at the largest corner
   * - Diode-connected M3, rppd alone (drawn)
     - 518.6 uA at ff_bcs_85
     - 1.75
     - 275.5 uA
     - 1.88
     - 547.8 uA
   * - Diode-connected M3, rppd with an rsil share of 40 percent
     - 500.7 uA at ff_bcs_85
     - 1.59
     - 258.9 uA
     - 1.93
     - 532.2 uA
   * - M3 drain held by the error amplifier, rppd alone
     - 514.5 uA at ss_bcs_m40
     - 1.64
     - 273.0 uA
     - 1.88
     - 576.3 uA

The last column of the drawn bias came from the sign-off run of that sizing. For
the other two it comes from ``signoff sim signoff/lna24.toml supply
--schematic`` at the largest corner, on a copy of the project with the
variant's bias netlist in place. For the amplifier that netlist was the one
first drawn for 394.5 uA at tt_27, which gave 514.3 uA at ss_bcs_m40. The
supply bench of those runs printed the M3 drain voltage where it now prints
the M3 gate voltage, or left it out for the rsil share, and measured the
supply current as it does now. The other columns come from
``sitvane bias``.

On that sizing, for the same core current at ss_wcs_85, the diode and the
amplifier spread the supply current over the corners alike, 1.88 to 1. The
rsil share flattens the temperature slope but costs core current at
ss_wcs_85. The amplifier keeps the mirror ratio between 3.94 and 4.00 and
moves the largest current from ff_bcs_85 to ss_bcs_m40, but its offset and
the one-finger replica add to the mismatch. Its sigma at ff_bcs_85 was 4.8
percent against 2.6 percent for the diode. We read part of that as the
replica sharing the M3 gate, so that an offset of M3 also moves the replica
and shifts the reference. Its worst sample at ss_bcs_m40 was 576.3 uA, over
550 uA. Only the specification's mismatch rows at tt_27 and ff_bcs_85 would
pass with it, with 431.5 uA at ff_bcs_85.

With mismatch counted at the largest corner of each, the diode-connected
M3 gives the smallest spread for the same core current at ss_wcs_85, 547.8
over 275.5 uA, 1.99 to 1, against 2.06 for the rsil share and 2.11 for the
amplifier. We therefore draw the diode-connected M3 with rppd alone. An
input pair and a load mirror of 4 um by 1 um cut the amplifier's sigma at
tt_27 from 20.7 to 19.7 uA only, and four replica fingers in place of one
raised it to 6.3 percent.

On the present sizing, 29 fingers at 354.2 uA, ``sitvane bias`` gives the
figures below, without mismatch. As on the earlier sizing, the rsil share
has the largest ratio of the largest current to the core current at
ss_wcs_85.

.. list-table:: Variants on the present sizing, from ``doc/bias_variants.csv``
   :header-rows: 1

   * - Variant
     - Largest supply current
     - Largest over smallest
     - Core at ss_wcs_85
     - Largest over core at ss_wcs_85
   * - Diode-connected M3, rppd alone (drawn)
     - 480.4 uA at ff_bcs_85
     - 1.89
     - 273.5 uA
     - 1.76
   * - Diode-connected M3, rppd with an rsil share of 40 percent
     - 464.2 uA at ff_bcs_85
     - 1.72
     - 256.9 uA
     - 1.81
   * - M3 drain held by the error amplifier, rppd alone
     - 467.5 uA at ss_bcs_m40
     - 1.59
     - 275.2 uA
     - 1.70

The stretch row
---------------

The stretch row asks for 400 uA at every corner. The drawn bias would meet
it with a tt_27 current of 356.6 times 400/483.4, about 295 uA, from the
sign-off run above. The design spends the sizer's 354.2 uA at tt_27, for
which the sizer predicts 475.1 uA at ff_bcs_85, just under the 475.2 uA
target that its current margin sets below 550 uA ("The sizer", section
"Sizing for the worst corner"). In the sign-off run the row therefore
misses at four corners, by 83.4 uA at ff_bcs_85. The two other variants
above are the steps we tried to cut the spread. On the earlier sizing the
rsil share brought ff_bcs_85 down to 500.7 uA from 518.6 uA, and the
amplifier brought it to 385.3 uA but put 514.5 uA at ss_bcs_m40. None of
them brings the largest current under 400 uA at the nominal current of
either sizing.

Start-up
--------

``t_on_ns`` is the time from the PD edge until the supply current stays
within 2 percent of its operating point with PD low, over a 10.1 us window
with gear integration. It is 2548 ns at tt_27 and 4304 ns at ss_wcs_m40 in
the sign-off run of the present sizing. The gate voltage at the end of
every run equals its operating point to the printed 0.001 mV. Most of the
time is Rbias charging Cdc, Cex and the M1 gate through 200 kohm. In the
present sizing they are 2 pF, 90 fF and about 92 fF from the device table,
a time constant near 0.44 us at tt_27. The rhigh sheet rises by 45 percent
at -40 C and the wcs corner, in the passives table. We draw no start-up
aid, because the receiver's wake-up time is not yet specified.

A start-up time means something only when the tile starts from power-down.
``benches/lna24/settling.py`` therefore fails a run whose supply current
with PD high, before the edge, is not below 1 percent of the operating
current. PD counts as high only until it has moved by a millionth of its
starting value. The header and the switch draw about 7 uA of gate charge
from VDD as soon as the edge begins, as the start-up run of the sign-off
run shows at tt_27, and that current belongs to the start-up.

Power-down current
------------------

The specification measures the supply current with PD high but gives it
no limit. We hold it with a row of our own, ``current_pd_max`` in
``signoff/lna24.toml``, at most 1000 nA on ``supply.idd_pd_na``. That is
under 1 percent of the least active current, 256.0 uA at ss_wcs_m40 in the
table above, which is the same rule by which ``settling.py`` decides that
a start-up run began from power-down. The supply bench reads 2.02 nA at
tt_27 and at most 135.6 nA, at ff_bcs_85, in the sign-off run of the
present sizing, so the clean tile stays about seven times below the row.

Faults
------

``tests/faults/bias_short.patch`` is planted by signoff. It makes the cell
writer draw a short in place of the whole reference resistor, and signoff's
``spec:current`` must fail. M3 then takes the header's full current. In the
sign-off run of the present sizing the schematic item caught it at all 13
corners, with 6406 to 10391 uA against 550 uA. The fault's layout half
waits for the tile layout.

``tests/faults/pd_tied_off.patch`` ties the gates of the header, the
amplifier's switch and the M1 gate pull-down to VSS in the bias writer, so
that PD does nothing. Signoff plants it with
``fails = "spec:current_pd_max"``. In the sign-off run of the present
sizing the schematic item caught it at all 13 corners, with 255,988 to
483,388 nA against at most 1000 nA, because the patched tile draws its
full operating current with PD high. Once the tile is drawn, every row is judged on the
extraction of the drawn bias, so the same tie must then be made in the bias
layout generator as well. That half waits for the bias cell layout.

``test_tile_with_pd_tied_off_is_refused`` in ``tests/test_settling.py``
also applies the patch to a copy, runs the start-up bench at tt_27 on both
tiles, and requires ``settling.py`` to pass the drawn tile and refuse the
patched one. In a full pytest run of the present sizing the patched tile
drew 366.2 uA with PD high against an operating current of 356.6 uA.

What is not done
----------------

The tile has no layout, so nothing here is extracted, and the current rows
stay on the pending list until it is drawn. The search reads the study at
tt_27 only, while the corner sizing and the corner prediction read every
corner.
