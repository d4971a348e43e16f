Bias of the lna24 tile
======================

The tile's current comes from a mirror. M3, the reference device, is a
diode-connected ``sg13_lv_nmos`` of four one-finger instances with the
length and finger width of M1, so the mirror ratio M1:M3 is 16:4 by finger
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
     - Drops 15 mV at tt_27
   * - Reference resistor
     - rppd 1 um by 33.27 um, 8.62 kohm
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

where k is the current per finger of M1 over that of M3. The resistor is
the headroom across it over I_ref. The headroom and k are the bias study's
figures at tt_27, kept in ``sizing/bias.toml``, and the rppd length comes
from the passives table ``sitvane/data/passives.csv``. For the present
sizing, 394.6 uA of supply with k = 1.0556 gives I_ref = 75.6 uA, and a
headroom of 0.6512 V then asks for 8.62 kohm.

As a hand calculation we take the header drop (15.4 mV) and VGS3
(0.5335 V) that the supply bench printed at tt_27, the rppd's 8618 ohm from
the passives table, and the mirror ratio of 4 by fingers. That gives
(1.2 - 0.5335 - 0.0154)/8618 = 75.6 uA of reference current and 75.6 uA
times (1 + 4) = 377.8 uA of supply, against 394.6 uA simulated, 4.3 percent
low. The difference is the mirror ratio, 4.22 and not 4, because M1 sits at
a higher VDS than M3. The tests hold the same calculation to 5 percent and
the simulated supply current to the sizer's within 2 percent.

Supply current over the corners
-------------------------------

These figures come from the sign-off run that ``.ci/run`` made on a clean
clone of this change. signoff holds the schematic to the rows until the
tile has a layout.

.. list-table:: Supply bench and start-up bench on the schematic
   :header-rows: 1

   * - Corner
     - idd_ua
     - idd_pd_na
     - t_on_ns
   * - tt_27
     - 394.6
     - 1.27
     - 2361
   * - tt_m40
     - 364.1
     - 0.03
     - 2823
   * - tt_85
     - 422.6
     - 17.2
     - 2007
   * - ss_wcs_m40
     - 296.6
     - 0.003
     - 3975
   * - ss_wcs_85
     - 341.9
     - 1.74
     - 2831
   * - ff_bcs_m40
     - 450.8
     - 0.31
     - 1874
   * - ff_bcs_85
     - 518.6
     - 88.6
     - 1330
   * - sf_m40
     - 342.8
     - 0.04
     - 2860
   * - sf_85
     - 396.1
     - 16.4
     - 2035
   * - fs_m40
     - 387.6
     - 0.07
     - 2796
   * - fs_85
     - 448.7
     - 28.5
     - 1985
   * - ss_bcs_m40
     - 349.8
     - 0.003
     - 1960
   * - ff_wcs_85
     - 445.3
     - 88.5
     - 2690

The largest current is 518.6 uA at ff_bcs_85 and the smallest 296.6 uA at
ss_wcs_m40, 1.75 to 1. At the fast, hot corner VGS3 falls, which widens the
headroom, the bcs rppd is 10 percent below typical, and the mirror ratio
rises to 4.63 because M1 sits further above VGS3 in VDS.

.. list-table:: Mismatch, 30 fixed-seed samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Worst sample
   * - tt_27
     - 394.9 uA
     - 11.9 uA (3.0 percent)
     - 420.9 uA
   * - ff_bcs_85
     - 518.7 uA
     - 13.5 uA (2.6 percent)
     - 547.8 uA

The mean and sigma are those of the 30 values of ``current_mc`` and
``current_mc_hot`` that the run wrote to ``spec/values.csv``. Every
schematic item of ``current``, ``current_mc`` and ``current_mc_hot`` passes
against 550 uA. Note that the worst sample at ff_bcs_85 leaves only 2.2 uA.

Reference branch and mirror ratio
---------------------------------

``sitvane bias`` runs the drawn tile in ngspice at the 13 corners of the
limits file, with a zero-volt probe in series with the reference resistor,
and writes ``sitvane/data/bias_corners.csv``. Its supply currents agree with
the sign-off run above to the printed digit. The mirror ratio is the M1
current over the current in the reference resistor. The sizer will spend
supply current and convert it with these figures.

.. list-table:: From ``sitvane/data/bias_corners.csv``
   :header-rows: 1

   * - Corner
     - Reference current
     - Mirror ratio M1:M3
   * - tt_27
     - 75.6 uA
     - 4.222
   * - tt_m40
     - 72.5 uA
     - 4.022
   * - tt_85
     - 78.1 uA
     - 4.413
   * - ss_wcs_m40
     - 61.6 uA
     - 3.812
   * - ss_wcs_85
     - 66.4 uA
     - 4.150
   * - ff_bcs_m40
     - 86.1 uA
     - 4.237
   * - ff_bcs_85
     - 92.1 uA
     - 4.631
   * - sf_m40
     - 70.0 uA
     - 3.901
   * - sf_85
     - 75.4 uA
     - 4.255
   * - fs_m40
     - 75.2 uA
     - 4.153
   * - fs_85
     - 80.7 uA
     - 4.561
   * - ss_bcs_m40
     - 73.4 uA
     - 3.766
   * - ff_wcs_85
     - 77.2 uA
     - 4.769

Note that the reference branch takes 75.6 uA of the 394.6 uA at tt_27, and
the core 319.0 uA. The sizer still splits its current with the plan's
starting share of 36 uA in 290 uA and a ratio of 7.04, and so expects
345.5 uA in the core.

Choosing the bias
-----------------

``sitvane bias`` also builds three variants of the bias with the same cell
writer, sets each for the sizer's 394.6 uA at tt_27 by scaling its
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

.. list-table:: Variants at 394.6 uA at tt_27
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

The last column of the drawn bias comes from the sign-off run above. For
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

The stretch row
---------------

The stretch row asks for 400 uA at every corner. The drawn bias would meet
it with a tt_27 current of 394.6 times 400/518.6, about 304 uA. The design
spends the sizer's 394.6 uA, the supply current under the 0.48 mW cap, so
the row misses at five corners, by 118.6 uA at ff_bcs_85. The two other
variants above are the steps we tried to cut the spread. The rsil share
brings ff_bcs_85 down to 500.7 uA, and the amplifier brings it to
385.3 uA but puts 514.5 uA at ss_bcs_m40. None of them brings the largest
current under 400 uA at 394.6 uA of nominal.

Start-up
--------

``t_on_ns`` is the time from the PD edge until the supply current stays
within 2 percent of its operating point with PD low, over a 10.1 us window
with gear integration. It is 2361 ns at tt_27 and 3975 ns at ss_wcs_m40.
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
sign-off run the schematic item caught it at all 13 corners, with 4008 to
6569 uA against 550 uA. The fault's layout
half waits for the tile layout.

What is not done
----------------

The tile has no layout, so nothing here is extracted, and the current rows
stay on the pending list until it is drawn. The sizer does not yet read the
reference current and the mirror ratio of each corner.
