Bias of the lna24 tile
======================

The tile's current comes from a mirror. M3, the reference device, is a
diode-connected ``sg13_lv_nmos`` of four one-finger instances with the
length and finger width of M1, so the mirror ratio M1:M3 is 22:4 by finger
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
     - Drops 10.7 mV at tt_27
   * - Reference resistor
     - rppd 1 um by 49.805 um, 12.87 kohm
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
below measures k at every corner, and the sizer moves it with VGS as
``doc/sizer.rst`` describes. The resistor sees VDD less VGS and the
header drop, and its rppd length comes from the passives table
``sitvane/data/passives.csv``. For the present sizing, 320.7 uA of core
current at VGS = 0.510 V and k = 1.104 gives I_ref = 52.8 uA and a
supply of 373.5 uA. The headroom of 0.679 V then asks for 12.87 kohm.

As a hand calculation we take the headroom (0.6804 V) that the study
printed at tt_27, the rppd's 12866 ohm from the passives table, and k from
the device table, exp(gds/id (Vd - VGS)) with the study's M1 gate and
drain voltages, 1.1046 against 1.1070 in the study. That gives 374.2 uA
of supply against 374.9 uA simulated. k is not 1 because M1 sits at a
higher VDS than the diode-connected M3. The tests hold this calculation
to 2 percent and the simulated supply current to the sizer's within
2 percent.

Supply current over the corners
-------------------------------

These figures come from a ``make signoff`` run of this change on this
machine. signoff holds the schematic to the rows until the
tile has a layout.

.. list-table:: Supply bench and start-up bench on the schematic
   :header-rows: 1

   * - Corner
     - idd_ua
     - idd_pd_na
     - t_on_ns
   * - tt_27
     - 374.9
     - 1.62
     - 2422
   * - tt_m40
     - 341.6
     - 0.04
     - 2901
   * - tt_85
     - 405.7
     - 21.8
     - 2058
   * - ss_wcs_m40
     - 275.2
     - 0.004
     - 4086
   * - ss_wcs_85
     - 324.8
     - 2.17
     - 2904
   * - ff_bcs_m40
     - 426.0
     - 0.39
     - 1927
   * - ff_bcs_85
     - 500.7
     - 110
     - 1363
   * - sf_m40
     - 319.6
     - 0.04
     - 2941
   * - sf_85
     - 377.9
     - 17.9
     - 2088
   * - fs_m40
     - 365.3
     - 0.10
     - 2871
   * - fs_85
     - 432.5
     - 38.6
     - 2034
   * - ss_bcs_m40
     - 325.2
     - 0.004
     - 2021
   * - ff_wcs_85
     - 430.2
     - 110
     - 2750

The largest current is 500.7 uA at ff_bcs_85 and the smallest 275.2 uA at
ss_wcs_m40, 1.82 to 1. At the fast, hot corner VGS3 falls, which widens the
headroom, the bcs rppd is 10 percent below typical, and the mirror ratio
rises to 6.77 because M1 sits further above VGS3 in VDS.

.. list-table:: Mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst sample
   * - tt_27
     - 374.9 uA
     - 17.0 uA (4.5 percent)
     - 407.2 uA
   * - ff_bcs_85
     - 500.5 uA
     - 19.6 uA (3.9 percent)
     - 537.1 uA

The mean and sigma are those of the 30 values of ``current_mc`` and
``current_mc_hot`` that the run wrote to ``spec/values.csv``. Every
schematic item of ``current``, ``current_mc`` and ``current_mc_hot`` passes
against 550 uA. Note that the worst sample at ff_bcs_85 leaves 12.9 uA.

Reference branch and mirror ratio
---------------------------------

``sitvane bias`` runs the drawn tile in ngspice at the 13 corners of the
limits file, with a zero-volt probe in series with the reference resistor,
and writes ``sitvane/data/bias_corners.csv``. Its supply currents agree with
the sign-off run above to the printed digit. The mirror ratio is the M1
current over the current in the reference resistor. The sizer spends
supply current and converts it with these figures, and the study also
writes the M1 gate and drain voltages, the header drop and the
capacitance into the bias cell at the M1 gate, which the corner
prediction reads. The sizer and the study must be of the same tile, so
when a sizing moves the finger count, we write the cells, run the study
and size again until it stops moving. A test holds the study's finger
count to the sizing's.

.. list-table:: From ``sitvane/data/bias_corners.csv``
   :header-rows: 1

   * - Corner
     - Reference current
     - Mirror ratio M1:M3
   * - tt_27
     - 52.9 uA
     - 6.088
   * - tt_m40
     - 50.7 uA
     - 5.738
   * - tt_85
     - 54.7 uA
     - 6.417
   * - ss_wcs_m40
     - 43.1 uA
     - 5.386
   * - ss_wcs_85
     - 46.5 uA
     - 5.978
   * - ff_bcs_m40
     - 60.1 uA
     - 6.084
   * - ff_bcs_85
     - 64.4 uA
     - 6.770
   * - sf_m40
     - 48.9 uA
     - 5.535
   * - sf_85
     - 52.8 uA
     - 6.155
   * - fs_m40
     - 52.6 uA
     - 5.950
   * - fs_85
     - 56.5 uA
     - 6.654
   * - ss_bcs_m40
     - 51.5 uA
     - 5.309
   * - ff_wcs_85
     - 53.8 uA
     - 6.994

Note that the reference branch takes 52.9 uA of the 374.9 uA at tt_27, and
the core 322.0 uA, where the sizer expects 320.7 uA.

Choosing the bias
-----------------

``sitvane bias`` also builds three variants of the bias with the same cell
writer, sets each for the sizer's supply current at tt_27 by scaling its
reference resistor, and runs each at the 13 corners. It writes
``doc/bias_variants.csv``. The gain at ss_wcs_85 follows the core current
there, so we compare the largest supply current with the core current at
ss_wcs_85.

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

For the same core current at ss_wcs_85, the diode and the amplifier spread
the supply current over the corners alike, 1.88 to 1. The rsil share
flattens the temperature slope but costs core current at ss_wcs_85. The
amplifier keeps the mirror ratio between 3.94 and 4.00 and moves the
largest current from ff_bcs_85 to ss_bcs_m40, but its offset and the
one-finger replica add to the mismatch. Its sigma at ff_bcs_85 was
4.8 percent against 2.6 percent for the diode. We read part of that as the
replica sharing the M3 gate, so that an offset of M3 also moves the replica
and shifts the reference. Its worst sample at ss_bcs_m40 is 576.3 uA, over 550 uA. Only the
specification's mismatch rows at tt_27 and ff_bcs_85 would pass with it,
with 431.5 uA at ff_bcs_85.

With mismatch counted at the largest corner of each, the diode-connected
M3 gives the smallest spread for the same core current at ss_wcs_85, 547.8
over 275.5 uA, 1.99 to 1, against 2.06 for the rsil share and 2.11 for the
amplifier. We therefore draw the diode-connected M3 with rppd alone. An
input pair and a load mirror of 4 um by 1 um cut the amplifier's sigma at
tt_27 from 20.7 to 19.7 uA only, and four replica fingers in place of one
raised it to 6.3 percent.

On the present sizing, 22 fingers at 373.5 uA, ``sitvane bias`` gives the
same order without mismatch.

.. list-table:: Variants on the present sizing, from ``doc/bias_variants.csv``
   :header-rows: 1

   * - Variant
     - Largest supply current
     - Largest over smallest
     - Core at ss_wcs_85
     - Largest over core at ss_wcs_85
   * - Diode-connected M3, rppd alone (drawn)
     - 499.3 uA at ff_bcs_85
     - 1.82
     - 277.4 uA
     - 1.80
   * - Diode-connected M3, rppd with an rsil share of 40 percent
     - 482.3 uA at ff_bcs_85
     - 1.66
     - 260.6 uA
     - 1.85
   * - M3 drain held by the error amplifier, rppd alone
     - 490.5 uA at ss_bcs_m40
     - 1.62
     - 276.9 uA
     - 1.77

The stretch row
---------------

The stretch row asks for 400 uA at every corner. The drawn bias would meet
it with a tt_27 current of 374.9 times 400/500.7, about 299 uA. The design
spends the sizer's 373.5 uA, the supply current under the 0.46 mW cap, so
the row misses at five corners, by 100.7 uA at ff_bcs_85. The two other
variants above are the steps we tried to cut the spread. On the earlier
sizing the rsil share brought ff_bcs_85 down to 500.7 uA from 518.6 uA,
and the amplifier brought it to 385.3 uA but put 514.5 uA at ss_bcs_m40.
None of them brings the largest current under 400 uA at the nominal
current of either sizing.

Start-up
--------

``t_on_ns`` is the time from the PD edge until the supply current stays
within 2 percent of its operating point with PD low, over a 10.1 us window
with gear integration. It is 2422 ns at tt_27 and 4086 ns at ss_wcs_m40.
The gate voltage at the end of every run equals its operating point to the
printed 0.001 mV. Most of the time is Rbias charging Cdc, Cex and the M1
gate, about 2.1 pF through 200 kohm, a time constant near 0.42 us at
tt_27. The rhigh sheet rises by 45 percent at -40 C and the wcs corner, in
the passives table. We draw no start-up aid, because the receiver's wake-up
time is not yet specified.

Fault
-----

``tests/faults/bias_short.patch`` is planted by signoff. It makes the cell
writer draw a short in place of the whole reference resistor, and signoff's
``spec:current`` must fail. M3 then takes the header's full current. In the
sign-off run the schematic item caught it at all 13 corners, with 5149 to
8418 uA against 550 uA. The fault's layout
half waits for the tile layout.

What is not done
----------------

The tile has no layout, so nothing here is extracted, and the current rows
stay on the pending list until it is drawn. The search reads the study at
tt_27 only, and the corner prediction reads every corner.
