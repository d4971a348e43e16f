Design review table
===================

This table follows every finding of *Design review of the lna24 plan*,
DR1 to DR11, and one case, SR1, from a second reading of the section
Benches of the tile in *Sitvane architecture*. The findings BR1 to BR5
of its section Review of the bias change follow, and the findings CR1 to
CR5 of its section Review of the corner sizing come next, and GR1 and GR2
of its section Review of the gain bound and the power-down fault come
last. Each row gives the case
that fails, its severity, the fix that the design takes, and the test or
run that proves the fix. A row closes when its named test or run exists
and passes in CI. Until then the row stays open, even where the fix is
already in the design.

The numbers in the failing cases are estimates from scratch simulations
with the kit's typical models and ideal lumped inductors. They belong to
no project run, and a project run replaces each of them before we rely
on it. SR1 was found by reading the plan and was not simulated.

The cascode core ``lna24_core`` exists, with its schematic, its layout,
and passing DRC, LVS and extraction in sign-off, and so do the device
table of one ``sg13_lv_nmos`` finger, the sizer, the tile's netlist with
its bias, the supply, start-up, sparam, gain, noise, compression and
two-tone benches on the
schematic, and the sizer's corner prediction. DR3 is closed by a test of
that table, and DR4, DR5 and DR6 by the sizer's tests and its
whole-circuit proof. DR10, BR3, BR4 and BR5 are closed by the supply and
start-up benches in sign-off, the bias study and the bias-short fault,
and GR2 for the schematic by the power-down fault and its row. DR11,
SR1, CR5, GR1 and BR2 are closed by the compression and two-tone benches
in sign-off, their tests and the choice of the tile gain that they made.
BR1, CR1 and CR4 are closed by the corner proof and the supply bench of
tiles of other widths, and CR2 and CR3 by the sizing for the worst corner,
its tests and the sign-off run of the sizing that it chose. The sizer's
tests, the bias study and the small-signal benches cover part of DR1,
DR2, DR7 and DR9, and each of those rows says which part. The covering tests of
the other rows belong to later parts of the work, which each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - DR1
     - With only the load inductor tuned against about 220 fF at OUT, the
       tank gives an estimated 38 to 43 dB of voltage gain. At -30 dBm
       input OUT would have to swing about 1 V peak, so M2 leaves
       saturation and P1dB drops to an estimated -32 to -37 dBm.
     - High
     - An rppd Rload from OUT to VDD keeps the gain between 15 and 20 dB
       over all corners. The sizer returns both Lload and Rload.
     - The gain bench over all corners, and the compression bench at
       tt_27, ss_wcs_m40 and ff_bcs_85. Part of the lna24 netlist and
       benches.
     - Closed. The gain bench runs at all 13 corners in sign-off. On the
       schematic the least gain in the band is 27.634 to 28.715 dB in the
       sign-off run of the present sizing, well under the tank's 39.7 dB
       (``doc/benches.rst``). The gain is no longer held to 15 to 20 dB
       (BR2). It is the highest that the compression bench allows, and
       the same run gives a 1 dB point of -17.642 dBm at tt_27,
       -14.885 dBm at ss_wcs_m40 and -20.289 dBm at ff_bcs_85
       (``doc/large_signal.rst``).
   * - DR2
     - Sizing Cdc for 5 ohm of reactance asks for about 13 pF. Its
       bottom plate (an estimated 75 fF) and the RFIN pad (about 30 fF)
       add half the gate capacitance again. Left out of the input network,
       they leave an estimated S11 of -1.6 to -1.9 dB, 10.7 to 12.7 dB
       of gain and as much as 5.8 dB of NF at tt_27 and the slow
       corners.
     - High
     - Cdc is 1 to 2 pF and Lg absorbs its reactance. The pad and plate
       capacitances are part of the sizer's input network, and Lg and Ls
       are centred on the extracted tile.
     - A sizer unit test where an extra 100 fF shunting the gate makes
       Ls more than twice as large, part of the sizer. On the extracted
       tile, the sparam, gain and noise benches at ss_wcs_85, ss_wcs_m40,
       ff_wcs_85 and ff_bcs_m40, part of the tile layout and timed
       benches.
     - Open. The sizer's part is closed by
       ``test_gate_shunt_more_than_doubles_ls`` in ``tests/test_sizer.py``.
       At the 2.44 GHz proof point it moves Ls from 1.089 to 5.326 nH,
       4.89 times, in a full pytest run of the present sizer.
       The sparam, gain and noise benches run on the schematic, with the
       sizer's pad and plate estimates as bench capacitors. The tile is
       not drawn, so they do not run on an extracted tile.
   * - DR3
     - The ``rfmode=1`` model adds a fixed gate resistance to each
       instance and never divides it by ``ng``. At VGS = 0.50 V one
       ``ng=24`` instance gives an estimated 46 ohm for Re(1/Y11), against
       7.1 ohm for 24 one-finger instances. The characterisation tables,
       the schematic and the sign-off netlist would then each model a
       different transistor.
     - High
     - Characterise one finger of 2 um with ``ng=1``, and write each
       transistor as repeated one-finger instances. The ``lna24_core``
       schematic already writes M1 and M2 as 24 one-finger instances
       each, with no ``ng=24`` and no ``m=``.
     - A test that holds 24 one-finger instances to 24 times the
       tabulated Y11 and gm, within 2 percent. Part of device
       characterisation.
     - Closed. ``test_repeated_fingers_add_up`` in
       ``tests/test_characterise.py`` passes in ``make test``. At
       VGS = 0.5 V it gives 7.10 ohm for Re(1/Y11) against 7.10 ohm from
       the table, and 46.0 ohm for one ``ng=24`` instance, which repeats
       the review's estimate.
   * - DR4
     - With the loss of Lg added, the real input part of the device is
       above 50 ohm before any Ls. The reference's formula for Re(Zin)
       then asks for a negative Ls, and its NF prediction is an estimated
       4.1 dB where the simulation gives 2.4 dB. Because R1 sits in
       series outside Cex, the formula also misses that Cex brings the
       real part down to about 4 ohm. At 5.8 GHz without Cex, the real
       part that Cgd1 brings in from the cascode node (an estimated 43 to
       89 ohm) again needs a negative Ls.
     - High
     - The sizer builds Zin on the device's complex Y-parameters. Cex
       shunts gate to source, the drain sees gm2 + jwCx, Ls is in the
       source, and the pad and Cdc come before the gate. A point whose
       real part passes 50 ohm with Ls at zero, or whose Q(L) is zero or
       negative, is rejected. At 5.8 GHz the search holds w Cx/gm2 to
       0.3 at most.
     - A sizer unit test that compares Zin with an AC run of the device
       in ngspice, with Cex at 0 and at 150 fF, part of the sizer. The
       5.8 GHz proof, which prints the sizer's and the simulated real
       part, part of the whole-circuit proof.
     - Closed. ``test_gate_input_against_ngspice`` in
       ``tests/test_sizer_spice.py`` holds the sizer's gate impedance to an
       AC run within 0.88 percent at Cex = 0 and 0.28 percent at 150 fF,
       and the sizer rejects points above 50 ohm at Ls = 0. In
       ``tests/test_proof.py`` both 5.8 GHz cases match with Ls above
       1 nH, and the benches give 49.66 and 48.94 ohm for the real part
       where the sizer gives 50.00 ohm. These figures come from a full
       pytest run of the present sizer.
   * - DR5
     - At 2.4 GHz with 150 fF of Cex, removing gm1/gm2 from Eq. 2 shifts
       the predicted gain by an estimated 0.9 to 1.3 dB, less than the
       1.5 dB allowed. At 5.8 GHz the patch is barely caught as long as
       Cex stays at 60 fF or above.
     - High
     - We add a third proof case at 5.8 GHz without the power cap. Cex
       is then zero, and the patch shifts the prediction by an estimated
       2.8 dB. The test prints how far each case moves, and a case too
       weak to catch the patch goes on a list instead of into the count.
       We keep the 1.5 dB window as it is.
     - The Miller-term patch applied to each of the three whole-circuit
       cases. Part of the whole-circuit proof.
     - Closed. ``test_miller_patch_fails_the_proof`` in
       ``tests/test_proof.py`` applies ``tests/faults/miller_term.patch``
       to a copy. In a full pytest run of the present sizer it moves the
       5.8 GHz predictions by 2.30 dB under the cap and 2.22 dB without
       it. The 2.44 GHz case moves by 2.03 dB, more than 1.5 dB plus its
       unpatched error of 0.24 dB, so all three cases are counted, and
       all three then fail.
   * - DR6
     - Because of the 50 fF across the inductor model, a 16.9 nH Lg acts
       as an estimated 21.1 nH at 2.44 GHz. Putting the series-resonance
       value into the model leaves S11 at only -4.5 to -5.5 dB. For
       5.8 GHz, an Lg of 8 to 10 nH resonates by itself at 7 to 8 GHz,
       and a loss resistor taken at 2.44 GHz is low by a factor of 2.4.
     - Medium
     - The sizer finds the element value on the complete model with its
       shunt, takes R at the design frequency of the circuit, and adds
       the 50 fF across Lload to the capacitance at OUT.
     - A unit test that holds the impedance of the model to jw Leff + R
       within 1 percent, part of the sizer. The 2.4 and 5.8 GHz proofs,
       part of the whole-circuit proof.
     - Closed. ``test_inductor_model_against_ngspice`` in
       ``tests/test_sizer_spice.py`` holds the model file to j w Leff + R
       from the sizer at five values, with R set at the design frequency.
       In ``tests/test_proof.py`` the three sized stages, whose Lg and Ls
       are instances of the model, reach an S11 of -46.6, -49.2 and
       -36.5 dB in a full pytest run of the present sizer.
   * - DR7
     - A nominal of 336 uA becomes an estimated 242 uA at ss_wcs_m40 and
       456 uA at ff_bcs_85. VGS3 drops, and the mirror ratio moves
       because M1 and M3 sit at different VDS. Mismatch adds a sigma of
       5 to 8 percent, so mean plus 3 sigma at ff_bcs_85 comes to about
       550 uA. Mismatch samples taken only at tt miss this corner.
     - High
     - M3 has at least four fingers, and a replica cascode keeps it at
       the VDS of M1. We budget the current at ff_bcs_85, which puts the
       nominal near 260 uA for the stretch row if the spread stays as it
       is. Locked rows of 30 samples check current at ff_bcs_85 and gain
       at ss_wcs_85.
     - The supply bench at all 13 corners, and the ``current_mc_hot`` and
       ``gain_mc_slow`` rows. Part of the lna24 netlist and benches.
     - Open. The supply bench runs on the schematic in sign-off, and the
       schematic items of ``current``, ``current_mc`` and
       ``current_mc_hot`` pass in the sign-off run of the present sizing,
       with 483.4 uA at ff_bcs_85 the largest corner and 512.7 uA the
       worst sample there. M3 has four fingers and is diode-connected.
       The bias study tried an error amplifier that holds M3 at the VDS
       of M1, which moved the largest current to ss_bcs_m40 but raised
       the mismatch (``doc/bias.rst``). The ``gain_mc_slow`` row passes
       on the schematic in the same run, with 20.73 dB the least of its
       30 samples at ss_wcs_85.
   * - DR8
     - Simulating RF transistors finger by finger slows a 15 ns transient
       to an estimated 11 to 16 s. A P1dB ramp in fine steps costs
       thousands of transients, and two tones 20 MHz apart at 2.43 and
       2.45 GHz call for a 110 ns window. The benches alone then take an
       estimated 50 minutes of the 60-minute budget on 2 cores.
     - High
     - CI runs short forms. The compression search stops at -10 dBm,
       each window holds whole cycles after the input has settled, and
       the two tones move to 2.42 and 2.44 GHz on a 20 MHz grid, which
       needs only a 50 ns window. The full forms are their own make
       targets, and the planning figures give way to timings taken on
       the first extracted tile. No corner or row is dropped.
     - Each bench timed with ``signoff sim`` on the extracted tile, and a
       complete CI run that finishes within 60 minutes on 2 cores. Part
       of the tile layout and timed benches.
     - Open
   * - DR9
     - Seen from the gate through Lg, the 50 ohm source is about
       1.5 kohm, and a 10 kohm Rbias across it raises the noise factor by
       about 0.15. The hot corners then reach an estimated NF of 2.9 to
       3.06 dB, where 200 kohm gives 2.2 dB at tt_27, and the margin to
       the 3 dB stretch row is gone.
     - Medium
     - Rbias is an rhigh resistor of at least 200 kohm, and the M3 gate
       is decoupled to VSS. Keeping Cdc at 1 to 2 pF holds the start-up
       time to about 0.5 us.
     - The noise bench run with each of the two Rbias values at
       ss_wcs_85 and ff_bcs_85. Part of the lna24 netlist and benches.
     - Open. The sizer takes Rbias of 200 kohm or more from
       ``sizing/network.toml`` and counts its noise, and ``lna24_bias``
       draws it in rhigh with a ``cap_cmim`` on the M3 gate. The noise
       bench is not built.
   * - DR10
     - Every power-down empties Cdc through the PD pull-down. A 13 pF
       Cdc that refills through the reference and Rbias takes an
       estimated 1.26 us at tt_27 and 1.52 us at ss and -40 C. A bench
       with a short window would also report a value that is still
       moving as final.
     - Medium
     - Cdc is 1 to 2 pF and counted in the series reactance that the
       sizer solves. The start-up bench runs for 5 us or longer. With the
       larger Rbias of DR9, a start-up aid that shorts Rbias for a moment
       may be added if the receiver needs the time.
     - The start-up bench at ss_wcs_m40 and tt_27. Part of the lna24
       netlist and benches.
     - Closed. Cdc is 2 pF. The start-up bench runs 10.1 us with gear
       integration at all 13 corners in sign-off. In the sign-off run of
       the present sizing it measures 2548 ns at tt_27 and 4304 ns at
       ss_wcs_m40 on the schematic, with no start-up aid.
       ``tests/test_settling.py`` holds its measurement to an RC deck of
       known time constant.
   * - DR11
     - Before it compresses, the gain rises by an estimated 0.6 dB at
       -20 dBm and 5.7 dB at -9 dBm. It falls 1 dB below small signal
       only around +0.5 dBm, where OUT would need a 1.9 V swing from a
       1.2 V supply. A search that goes that far can make ngspice fail,
       and then the run is lost and the row fails in CI even though the
       limit holds with a wide margin.
     - Medium
     - ``p1db_dbm`` is the lowest input power at which the gain has moved
       1 dB from its small-signal value, up or down. The search stops at
       -10 dBm and, when it gets there, prints that value marked as a
       bound. The bench reports the largest expansion as well, and the
       two-tone bench drives -40 and -35 dBm per tone.
     - The compression bench at ss_wcs_m40 and ff_bcs_85, which must end
       with no ngspice error. Part of the lna24 netlist and benches.
     - Closed. The compression bench runs at all 13 corners in sign-off,
       searching from -40 dBm, and ends with no ngspice error at every
       corner in the sign-off run of the present sizing. The levels at a
       frequency stop once the gain is 1.1 dB off at -30 dBm or above,
       and the deck tightens the truncation-error tolerance, because at
       -10 dBm the default integration stopped with a time step too small
       at ss_bcs_m40 (``doc/large_signal.rst``). The two-tone levels are
       -40 and -35 dBm.
   * - SR1
     - The compression search starts at -30 dBm, which is the limit of
       the ``p1db`` row, so the bench can never print less than -30 dBm
       and the row can never fail. A tile whose Rload has no effect would
       have about 40 dB of tank gain (the plan's estimate), reach the
       0.45 V saturation limit of OUT near -37 dBm input and be 1 dB off
       below -30 dBm, yet the bench would print -30 and pass. The gain row
       has only a lower limit, so it would not flag that tile either.
     - High
     - The compression bench starts its search at -40 dBm and takes the
       small-signal gain from the AC analysis. It prints the level found
       even below -30 dBm, and it fails when the first level is already
       1 dB off.
     - The compression bench's own short tests. A tile with 40 dB of tank
       gain must print a level below -30 dBm, and a first level that is
       already 1 dB off must fail the bench. Part of the lna24 netlist
       and benches.
     - Closed. ``tests/cases/compression/p1db_floor.patch`` leaves Rload
       out of the tile writer in a copy, and
       ``test_floor_tile_fails_the_p1db_row`` runs the whole compression
       bench at tt_27 on that tile. In the full pytest run of the present
       sizing it printed a ``p1db_dbm`` of -32.440 dBm, which fails the row's
       -30 dBm. Synthetic runs whose -40 dBm level is already 1 dB off,
       in either direction, fail the bench.
   * - BR1
     - At 290 uA of supply the reference branch takes an estimated 36 uA,
       and the mirror ratio is 7.04 at tt_27 against 6 by fingers. A
       sizer that spends 290 uA as core current gives about 433 uA at
       ff_bcs_85.
     - High
     - The sizer spends supply current and converts it with the reference
       current and mirror ratio that the bias study measures.
     - The current-spread study, and the sizer's power against the supply
       bench at one point. Part of the lna24 netlist and benches.
     - Closed. The bias study (``sitvane bias``, ``doc/bias.rst``)
       measures the reference current and k at every corner, and the sizer
       converts the supply current with them (``doc/sizer.rst``).
       ``test_supply_meets_the_sizers_power`` in ``tests/test_bias.py``
       holds the tile's supply current at tt_27 to the sizer's within
       2 percent. In the sign-off run of the present sizing the tile
       draws 356.6 uA against the sizer's 354.2 uA, and ``sitvane bias``
       on the present sizing puts 318.7 uA of it in the core against the
       sizer's 316.4 uA.
       ``test_other_width_supply`` holds the same for tiles of 12 and 28
       fingers within 3 percent, and ``test_prediction_within_its_windows``
       the predicted current at three more corners within 5 percent.
   * - BR2
     - Rload's noise moves NF from an estimated 2.55 to 3.23 dB at tt_27
       and from 3.22 to 4.15 dB at ss_wcs_85, which leaves 0.35 dB on the
       binding row before pads and extraction.
     - High
     - The sizer counts Rload and the tank loss in the tile's noise factor,
       and the gain is set as high as the compression bench allows.
     - The noise bench at all corners against the sizer's tile prediction,
       and the compression bench at the chosen gain. Part of the lna24
       netlist and benches.
     - Closed. ``test_output_network_against_ngspice`` in
       ``tests/test_sizer_spice.py`` holds the tile prediction to an AC and
       noise run of the output network. The gain is now set by the
       compression bench, at 28.5 dB, where Rload costs 0.25 dB of the
       tile's NF in the committed sizing as ``make size`` prints it,
       against 0.57 dB at the 22 dB of the sizing before. The noise bench
       runs at all 13 corners. In the run of ``make sensitivity`` on the
       present sizing it gives 2.318 dB at tt_27 and 2.44 GHz against the
       sizer's tile NF of 2.34 dB, and in the sign-off run of the same
       sizing the greatest NF in the band is 2.858 dB at
       ss_wcs_85 (``doc/benches.rst``), where the corner prediction gives
       2.874 dB. The compression bench runs at the chosen gain at all 13
       corners (``doc/large_signal.rst``).
   * - BR3
     - The plan asked for the worst of 30 samples at ff_bcs_85 below
       400 uA, a rule that the lock does not contain, which needs about
       268 uA nominal and leaves an estimated NF of 4.27 dB at ss_wcs_85.
     - Medium
     - The stretch current row is judged at the 13 corners as the lock
       writes it, and the bias study tries holding the M3 drain at the M1
       drain voltage.
     - The supply bench at 13 corners and the three current rows under
       mismatch. Part of the lna24 netlist and benches.
     - Closed. Sign-off judges ``current_stretch`` at the 13 corners and
       prints it, and the three binding current rows pass on the
       schematic. The study compared a diode-connected M3, an rsil share
       and an error amplifier that holds the M3 drain at the M1 drain
       voltage. With mismatch at the largest corner of each, the
       diode-connected M3 spread least, and the tile draws it
       (``doc/bias.rst``). In the sign-off run of the present sizing the
       stretch row misses at four corners, and it is listed in
       ``signoff/pending``.
   * - BR4
     - At wcs and -40 C a 200 kohm rhigh Rbias becomes about 290 kohm, the
       gate time constant is an estimated 0.82 us, and a 5 us bench that
       compares with its own last value reports 4.39 us instead of 5.01 us.
     - Medium
     - t_on is measured against the operating point with PD low, over at
       least 10 us with gear integration, or a start-up aid shortens it.
     - The start-up bench at tt_27 and ss_wcs_m40. Part of the lna24
       netlist and benches.
     - Closed. ``benches/lna24/settling.py`` measures t_on against the
       operating point and fails a run whose window after the edge is
       under 10 us or whose current is outside the band at the end. It
       also fails a run whose supply current with PD high is not below
       1 percent of the operating current. On the schematic t_on is
       2548 ns at tt_27 and 4304 ns at ss_wcs_m40 in the sign-off run of
       the present sizing.
   * - BR5
     - With rsil in series, shorting only the rppd gives an estimated
       590 uA at tt_27 and 440 uA at ss_wcs_85, so the fault is caught only
       at typical and fast corners.
     - Low
     - The planted fault shorts the whole reference resistor, rppd and rsil
       together.
     - The bias-short fault in signoff. Part of the lna24 netlist and
       benches.
     - Closed for the schematic. ``tests/faults/bias_short.patch`` draws a
       short in place of the whole reference resistor, and sign-off's
       ``spec:current`` catches it. The layout half waits for the tile
       layout and is listed in ``signoff/pending``.
   * - CR1
     - The ratio of 7.04 was measured at 24 fingers over 4. Used for 16
       fingers it predicted 394.6 uA of supply at tt_27 where the tile
       drew an estimated 428.3 uA at a ratio of 4.17. A candidate of 8
       fingers would be charged 19 percent of its supply for the
       reference instead of 32 percent, so the search leans toward small
       widths.
     - High
     - N3 is a sizer input of at least four. A candidate of N fingers has
       the ratio (N/N3) k, with k measured by the bias study at each
       corner, and the study and the sizing run again until N stops
       moving.
     - The sizer's supply current for a candidate of another width than
       the study's, against the supply bench, within 3 percent. Part of
       the sizing for the corners.
     - Closed. N3 is ``m3_fingers`` in ``sizing/bias.toml``, and the
       sizer and the corner prediction take k from the study at each
       corner and move it with VGS by the table's gds/id
       (``doc/sizer.rst``). ``test_other_width_supply`` in
       ``tests/test_corner_proof.py`` draws tiles of 12 and 40 fingers,
       against 29 in the study, and in a run of that test on the present
       sizing their supply bench at tt_27 gives 436.7 and 408.6 uA
       against the sizer's 437.6 and 405.4 uA. When the study was of
       21 fingers, holding k at the study's value made the same check
       miss by +4.2 and -3.3 percent. The study and the sizing were run
       again until the finger count stopped moving, and
       ``test_study_was_taken_at_the_sized_width`` holds them together.
   * - CR2
     - Over Lg from 0.98 to 1.0 and Ls from 0.8 to 1.6 times the sized
       values, the best worst S11 over the band and the 13 corners was an
       estimated -10.3 dB, against a -12 dB target. More Cex lowers the
       input Q but widens the corner spread of the resonance. The search
       would return nothing, and the plan had no outcome for that.
     - High
     - The S11 margin is 1 dB before extraction. When no candidate meets
       every row with its margin, the sizer prints the least shortfall
       and its binding rows, writes nothing and exits non-zero, unless
       asked to write that candidate, whose missed rows then go on the
       pending list.
     - A sizer test with margins that no candidate can meet. Part of the
       sizing for the corners.
     - Closed. S11 is the worse of two loads on OUT, the 50 ohm port of
       a network analyser and the load of the tile in use, both in the
       sparam bench and in ``sitvane predict``. The sizer chooses Lg and
       Ls for the least worst of that figure over the band and the 13
       corners, with Re(Zin) at tt_27 within 5 ohm of 50 ohm under both
       loads. The committed sizing predicts -11.816 dB at ff_bcs_85, at
       the port, against its -10 dB target. The sign-off run of that
       sizing measures -11.742 dB there on the schematic at the port,
       where the tile in use reads -16.698 dB, and ff_bcs_85 is its worst
       corner too, so S11 passes at every corner.
       ``test_margins_that_no_candidate_meets_write_nothing`` in
       ``tests/test_corner_search.py`` asks for a 4 dB NF margin, which
       no candidate meets. The sizer exits with 1, marks the missed row
       and writes no file. ``test_shortfall_is_written_only_when_asked``
       writes the same candidate with ``--write-shortfall`` and finds
       ``nf`` among its missed rows, and
       ``test_missed_rows_of_the_sizing_are_pending`` holds the missed
       rows of the committed sizing file to ``signoff/pending``. The
       committed sizing misses none.
   * - CR3
     - A candidate predicted at 500 uA at ff_bcs_85 may read 525 uA inside
       the 5 percent proof window. The worst of 30 samples at 4.5 percent
       sigma then sits near 573 uA, so ``current_mc_hot`` fails with a
       probability near 99 percent.
     - High
     - The current margin is 1.05 (1 + 2.5 sigma), with sigma from the
       bias study at ff_bcs_85, about 17 percent or 470 uA.
     - ``current_mc_hot`` at the chosen point, 30 samples at ff_bcs_85.
       Part of the sizing for the corners.
     - Closed. ``sitvane bias`` samples the drawn tile's supply current
       at ff_bcs_85 with the kit's mismatch models and 30 fixed seeds,
       and on the present sizing its sigma of 4.09 percent sets the
       target at 550 uA over 1.05 (1 + 2.5 x 0.0409), or 475.2 uA.
       ``test_current_target_by_hand`` checks that arithmetic. The
       committed sizing predicts 475.1 uA at ff_bcs_85. In the sign-off
       run of that sizing, the supply bench reads 483.4 uA there, and the
       worst of the 30 samples of ``current_mc_hot`` is 512.7 uA, which
       leaves 37.3 uA to the row. The study's 30 samples repeat those of
       ``current_mc_hot`` to the printed digit, mean 473.67 uA and
       sigma 19.37 uA.
   * - CR4
     - The tt_27 figures copied to the three proof corners miss the
       simulated gain by an estimated 0.61 to 0.78 dB and the NF by 0.30
       to 0.56 dB, all inside the 1.5 dB and 0.7 dB windows, so the proof
       passes a prediction that ignores the corners.
     - High
     - The proof also holds the predicted change from tt_27 to each proof
       corner against the simulated change, within 0.3 dB of gain and
       0.2 dB of NF. A planted patch that reads the tt_27 table at every
       corner must fail it.
     - The corner proof and its patch. Part of the sizing for the
       corners.
     - Closed. ``tests/test_corner_proof.py`` runs the sparam, gain,
       noise and supply benches at tt_27, ss_wcs_85, ff_bcs_85 and
       ss_wcs_m40 and holds them to ``sitvane predict``. Every absolute
       figure and every change from tt_27 lies inside its window. In a
       full pytest run of the present sizing the largest change error is
       0.040 dB of NF at ss_wcs_m40, and the largest of gain 0.031 dB at
       ff_bcs_85.
       ``tests/faults/corner_tables.patch`` hands the tt_27 table to every
       corner. The test holds the patched copy to every window of the
       proof, absolute and as a change from tt_27, and requires it to
       fail somewhere while the unpatched prediction passes everywhere.
       The copy fails at all three proof corners, where the supply misses
       its window, and the gain change misses at all three as well
       (``doc/sizer.rst``).
   * - CR5
     - A tile at +0.9 dB at -32.5 dBm and +1.2 dB at -30 dBm crosses near
       -31.7 dBm, but on a 2.5 dB grid the first level at or over 1 dB is
       -30 dBm, which passes the row. On a 5 dB grid ss_wcs_m40 printed
       -20 dBm for a crossing at an estimated -22.85 dBm.
     - Medium
     - p1db_dbm is the crossing interpolated in dB between the last level
       under 1 dB and the first at or over it, on a fixed list of levels
       set against the CI budget.
     - A test of the crossing on a known cubic nonlinearity, and the p1db
       floor case. Part of the compression bench.
     - Closed. The script interpolates the crossing in dB, and a
       synthetic run at +0.9 dB at -32.5 dBm and +1.2 dB at -30 dBm
       prints -31.667 dBm and fails the row. The level list of 2.5 dB
       steps, with 5 dB steps at its two ends, is set against the CI
       budget. A memoryless cubic through the bench's own control
       section gives the closed-form 1 dB point within 0.3 dB in
       compression and in expansion (``doc/large_signal.rst``), and the
       floor case of SR1 fails the row.
   * - GR1
     - The kit's ``sg13_lv_nmos`` card limits six voltages to 1.6 V each.
       M2's bulk is at VSS, so its drain-to-bulk voltage is v(OUT), which
       sits at VDD with 0.4 V of room, while VDS of M2 has about 1 V. A
       32 dB tile at -30 dBm reaches an estimated 1.618 V on v(OUT) at
       tt_27, while VDS, VGD and VGS alone read 0.89 V, so the gain could
       rise past the device limit with the row passing.
     - High
     - ``vstress_v`` is the largest of all six card voltages of M1 and M2
       with the bulk at VSS, the limits are read from the model file, and
       the gain choice keeps 0.1 V of design margin on the schematic.
     - ``vstress_v`` against the node voltages of one window read from the
       raw file, and the gain choice's table in the sizer notes.
     - Closed. The row ``vstress`` holds ``compression.vstress_v`` to at
       most 1.6 V, the least limit that the script reads from the
       installed card, and a test fails when the two differ. The test
       that reads the raw file without the script finds VDB of M2 the
       largest at each frequency and agrees with the script within 1e-9 V,
       and the model's own SOA switch reports a breach only in windows
       where ``vstress_v`` reads above 1.6 V. The gain study in
       "The sizer", section "The tile gain", stopped at 28.5 dB, where
       the sign-off run of the present sizing reads 1.494 V at ff_wcs_85, 0.106 V under the limit.
   * - GR2
     - The power-down fault changes only the bias writer, while once the
       tile is drawn every row is judged on the extraction of the drawn
       bias. The extracted tile still powers down, an estimated 107 nA
       against at most 1000 nA, so the row never goes from pass to fail,
       and the patched schematic also fails LVS.
     - High
     - The tie-off is made in the bias writer and in the bias layout
       generator alike, as the bias short is, with a build that runs
       both. Its layout half has its own pending row until the bias cell
       is drawn.
     - The fault entry in sign-off, on the schematic now and on the drawn
       tile later.
     - Closed for the schematic. ``tests/faults/pd_tied_off.patch`` ties
       the PD gates to VSS in the bias writer, and sign-off's
       ``spec:current_pd_max``, a row of the project's own at most
       1000 nA on ``supply.idd_pd_na``, catches it at all 13 corners. The
       layout half waits for the bias cell layout and is listed in
       ``signoff/pending``.
