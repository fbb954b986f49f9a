Design review
=============

The plan of the doubler was reviewed before any design work, and every finding was taken into the plan. This table follows each finding to the test or signoff run that covers it. Where that part of the design does not exist yet, the row says "not built yet" and the item stands in ``signoff/pending``. The figures in the failing cases are those of the review, from the feasibility decks at tt, 100 uA and 20 MHz unless another corner is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With plate parasitics and real bottom-plate drivers, efficiency is 69.3% at tt and 65.9% at ss 125 C, under the 72% row.
     - high
     - The sizing script counts every loss with real drivers, sizes at ss 125 C and picks the output switch from a sweep.
     - in part: the sizing script (``make sizing``, see Doubler sizing) counts every loss with the real drive side, sizes at the worse of tt and ss 125 C, and picks the output switch from a sweep. Not built yet: the sizing comparison and the efficiency study.
   * - L2
     - With one flying capacitor open, VOUT falls to -0.69 V, the t90 measure finds no crossing and the run is void, so the fault is not caught.
     - high
     - Every bench prints every figure, a missing event is printed past its limit, and the fault targets ``spec:vout``.
     - in part: the pump and startup benches print every figure in every run, a missing lead or t90 past its limit with a line that says why (``tests/test_doubler_benches.py``, a stand-in whose gates never switch and a ramp that stalls). Not built yet: the fault entries.
   * - L3
     - The level shifter takes about 4 ns at ss 125 C against a 2 ns nest, so the output switch is still on when its bottom plate falls.
     - medium-high
     - The nest is set from the level shifter's worst delay, and the pump bench prints the turn-off lead.
     - ``pump.turnoff_lead_ns`` at every corner in ``signoff run signoff/doubler.toml``, on the schematic until the layout exists (least 2.22 ns, at ff -40 C).
   * - L4
     - The feasibility output switch is so wide that its tenfold cut fails VOUT only at ss 125 C, by 24 mV.
     - medium
     - The output switch is sized from the sweep (15 to 20 um), and the fault targets ``spec:vout`` at every corner.
     - not built yet (fault entry)
   * - L5
     - With the wells at VOUT, start-up forward-biases the output switch's drain junction by 1.6 to 1.7 V and the parasitic PNP injects into the substrate.
     - medium
     - The wells follow the higher of pump node and VOUT, and every PMOS well has a ptap guard ring at VSS.
     - in part: ``switch`` draws the ptap guard ring around every PMOS (``tests/test_switch.py``, test cell ``test_switch_hv_pmos`` clean in DRC and LVS), and the ring check (``python -m rampcell.check.rings``) holds every switch test cell to a closed body ring and guard ring in ``make test``, with its two faults in ``signoff run signoff/primitives.toml``. Not built yet: ``stress.well_forward_v``.
   * - B1
     - After extraction the design spends 85.6 uW beside the ideal 240 uW at ss 125 C, where 60.4 uW is allowed, and sizing alone does not close it.
     - high
     - Every loss is budgeted at ss 125 C, with the output switch sized from the sweep, bottom-plate recycling, and three recorded attempts.
     - not built yet (efficiency study, efficiency rows)
   * - B2
     - The planned runs take about 92 core-minutes, or 46 minutes on two cores before DRC, LVS and pytest.
     - high
     - Large MIM units, a precharged pump bench of at most 3 us, a stress bench of at most 4 us, and faults aimed at rows without samples.
     - in part: the pump bench runs 20 periods (1 us) from a precharge and the startup bench 25 precharged periods and 36 from 0 V, each bench has a CPU budget (CPU budget in the doubler's guide), and each closing note that changes a bench records the doubler's run time on 8 cores and on 2. Not built yet: the stress and load step benches.
   * - B3
     - The charge switch's body effect doubles its on-resistance at pump bias, so a model with its source grounded misses droop by more than 10%.
     - medium
     - Each switch is biased with its body where it sits in the pump, and droop uses the root of the sum of squares.
     - in part: the on-resistance benches bias each switch as in the pump (``ron_hv_nmos`` with its source at VDD and body at VSS), and the sizing script does the same and takes droop from the root of the sum of squares (see Doubler sizing). Not built yet: the sizing comparison.
   * - B4
     - The level shifter's delay is 2.53 ns at tt and 4.42 ns at ss 125 C with VDD 1.08 V, longer than the nest at every slow corner.
     - medium
     - The nest is set from the delay at ss 125 C and VDD 1.08 V, and the turn-off lead row holds it.
     - in part: the sizing script sets the delay line before each bottom plate from the level shifter's longer delay at each corner and supply, and runs the whole drive side until every turn-off lead is at least 0.5 ns at every corner and at VDD 1.08 and 1.32 V (see Doubler sizing). Not built yet: ``pump.turnoff_lead_ns`` and the crossings run.
   * - B5
     - A 40 um output switch cut to 4 um gives 1.909 V at ss 125 C only.
     - medium
     - As L4.
     - not built yet (fault entry)
   * - O1
     - The layout faults run the pump bench on an extraction whose inner nets are not labelled, so the run is void.
     - high
     - The top cell labels B1, B2, G1, G2, N1 and N2 from one probe list shared by the layout script and the benches.
     - in part: the probe list ``design/doubler/probes.txt``, whose nets ``tests/test_schematics.py`` finds at the top of the netlist. Not built yet: the layout's labels and their test.
   * - O2
     - A 20/0.5 um hv PMOS with its body at VSS reads about 33 ohm through its forward-biased source junction, against 545 ohm with the body at its source.
     - medium
     - Each body is biased where it sits in the pump.
     - ``ron_hv_pmos`` biases the well at 2 VDD, with its source (``signoff run signoff/primitives.toml``), and ``tests/test_sizing_models.py`` holds the sizing script's on-resistance of that device at ss 125 C within 5% of a direct operating point.
   * - O3
     - Cutting a 20 um switch of 10 fingers to 2 um gives fingers of 0.2 um, under ``pmosHV_minW``, so the fault's build crashes.
     - medium
     - The fault cuts the finger count and keeps the finger width, and the schematic takes its sizes from ``sizing.toml``.
     - in part: ``switch`` refuses a finger under ``pmosHV_minW`` and builds the faulted 2/0.5 um single-finger switch (``tests/test_switch.py``), and every output switch of ``sizing.toml`` has ten fingers, whose tenfold cut ``tests/test_sizing_circuits.py`` builds. The schematics take their sizes from ``sizing.toml`` at netlisting, and ``tests/test_schematics.py`` netlists a copy with the finger count cut tenfold and builds that switch. Not built yet: the fault entry.
   * - O4
     - The sizing script counts plate losses that no schematic can hold, so it misses a 3-point efficiency window by construction.
     - medium
     - The script is compared without plate terms against the schematic, and whole against the extracted netlist.
     - not built yet (sizing comparison)
   * - O5
     - At ss -40 C and VDD 1.08 V the feasibility level shifter turns on in 17.4 ns, and the pump reaches 1.739 V.
     - medium
     - The level shifter is sized at the worse of ss 125 C and ss -40 C over VDD 1.08 to 1.32 V, with both delays bounded.
     - in part: the sizing script sizes the level shifter at ss 125 C and ss -40 C at VDD 1.08 and 1.32 V, with both delays within an eighth of the period less the lead (see Doubler sizing). Not built yet: the level shifter bench and the crossings run.

Second review
-------------

Three more cases were raised by reading the plan, without simulation. Each was run on the feasibility decks, with ideal phase sources, as the shortest simulation that could show it, since the doubler itself is not built yet. The runs were 240 clock periods at 20 MHz with 100 uA, one thread each, and the figures below are the mean and least VOUT over the last 20 periods. All three cases hold, and each stands in ``signoff/pending`` until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Case
     - Failing case
     - Shown by
     - Rule taken into the part
   * - S1
     - The startup row takes t90 against the end of its own run, so a pump that sticks near 1.8 V passes it.
     - The two-phase deck from 0 V at tt settles at 1.829 V (least 1.746 V) and reaches 90% of that in 0.33 us, inside the 10 us row. Against the four-phase deck's settled 2.227 V it never reaches 90%.
     - t90 is taken against the settled VOUT of a precharged pump run at the same corner, and a project row ``startup_vout`` holds VOUT at the end of the startup run to at least 1.95 V (``doubler:spec:startup_vout``).
   * - S2
     - Start-up from 0 V is never run at VDD 1.08 V. A precharged run starts above 90% of its settled value and cannot show a stall.
     - The four-phase deck at ss, cap bcs and VDD 1.08 V starts from 0 V and settles at 1.693 V at -40 C and 1.810 V at 125 C, the same as from a 2.0 V precharge. It does not stall, but its level shifters have ideal phases, so the shifters' own start-up is only partly present.
     - The startup bench runs at every corner at VDD 1.08 V, where the project row ``startup_low_supply`` holds the start from 0 V to at least 98% of the precharged mean of the same corner (``doubler:spec:startup_low_supply``, least 99.54% at ss -40 C on the schematic). The start at every corner at 1.08, 1.2 and 1.32 V, at 100 and 20 uA, is recorded under Start-up in the doubler's guide.
   * - S3
     - The ring check accepts a guard ring that is closed and labelled, and ``switch`` labels every ring GR, so a guard ring left unrouted in a block passes while DRC, LVS and simulation see nothing.
     - Reading the plan. The only planted ring fault deletes a segment, which never tests the tie.
     - In a block the ring check traces each guard ring to its top-level net (VDD for NMOS, VSS for PMOS), and a planted fault leaves one unbroken n-well ring unrouted (``primitives:*:ring_check_trace``, ``doubler:faults:guard_ring_untied``). The ring check exists, and counts only labels of the checked cell itself, so a ring labelled in its subcell and left unrouted fails as unlabelled (the case ``unlabelled`` of ``tests/test_rings.py``). The trace by supply name is not built yet.

Note that the feasibility decks have no initial condition on VOUT. Their operating point puts VOUT at -1.60 V (two-phase) and -1.13 V (four-phase), because the load is a current source with no DC path, so the t90 figures of 0.51 and 0.61 us in their notes start below 0 V. With VOUT, N1 and N2 held at 0 V the same decks give 0.33 and 0.48 us at tt.

Crossings of the schematic
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - C1
     - From 0 V at ss -40 C, VDD 1.08 V and 100 uA, VOUT stalls at 0.624 V against 1.667 V precharged. The level shifters cannot switch, the output gate floats and follows its pump node, and the output switch acts as a diode.
     - An sg13_hv NMOS in each level shifter pulls the output gate to VSS whenever the gate phase is high, sized in ``sizing.toml`` like every device (see Start-up in the doubler's guide).
     - ``startup_low_supply`` at every corner at VDD 1.08 V in ``signoff run signoff/doubler.toml``, on the schematic until the layout exists (least 99.54%, at ss -40 C). At ss -40 C and 100 uA the block starts from 1.10 V without the pull-down and from 1.00 V with it (see Start-up in the doubler's guide).

Layout plan review
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - D1
     - With fingers split, plate parasitics as measured and wire on the nets between parts, efficiency is 71.35% at ss 125 C.
     - The last delay cell or a sized buffer sits in ``bottom_driver``, every net between parts has a capacitance budget, and the sizing predicts with the measured plate parasitics.
     - in part: the whole delay line sits in ``bottom_driver``, so D1 and D2 are driven by the NOR gates of ``phases``, and every net between the parts has a budget in ``sizing.toml`` (D1 and D2 40 fF) that each drive-side run of the sizing carries (see Wiring budget in Doubler sizing, and ``tests/test_sizing_decks.py``). Not built yet: the prediction with the plate parasitics measured on the test cell, and the test that holds the extraction's nets to their budgets.
   * - D2
     - 20 fF on P1, PB1, P2 and PB2 and 5 fF on G1 and G2 cut the turn-off lead at ff -40 C from 0.98 to 0.64 ns.
     - The gates that drive P and PB sit beside their level shifter, and the delay line keeps its margin with the wiring budget.
     - in part: the floorplan sketch puts ``gate_phase`` beside its level shifter (P and PB 5 fF, G 5 fF), and the sizing sets the delay line until every turn-off lead is at least 0.8 ns (the 0.5 ns row and 0.3 ns for the extraction) at every corner and condition with the budgets in place (least 2.03 ns). The rows ``turnoff_lead``, ``turnoff_lead_low_supply`` and ``turnoff_lead_light_load`` hold the lead on the schematic (least 2.22 ns, at ff -40 C). Not built yet: the check on the extraction.
   * - D3
     - The planned runs take about 57 minutes of simulation on two cores.
     - Each bench has a CPU budget measured on the extraction, and its counts are the least that the rows need.
     - in part: the pump bench runs 20 periods and the startup bench 61 at 200 ps steps, and each has a budget of CPU-seconds per run measured on the schematic with its fingers split (``make budget``, CPU budget in the doubler's guide), planned at 38 minutes on two cores for the whole doubler run. Not built yet: the measurement on the extraction itself.
   * - D4
     - The ring check accepts a body ring only on a labelled net, and the bodies on W1 and W2 are not labelled.
     - W1 and W2 join the probe list and the top cell's labels.
     - in part: W1 and W2 are in ``design/doubler/probes.txt``, and ``tests/test_rings.py`` has a body ring on an inner net W1 that passes when the checked cell labels it and fails as unlabelled when it does not. Not built yet: the layout's labels.
   * - D5
     - ``startup_low_supply`` compared the start with the same corner's precharged value, so a pump that collapses in both runs passes it.
     - The row holds the ratio of the two means at every corner at VDD 1.08 V, and the stretch row ``vout_low_supply`` prints the level.
     - ``startup_low_supply`` and ``vout_low_supply`` in ``signoff run signoff/doubler.toml`` (the level is 1.559 V at ss -40 C, under the 1.8 V stretch). A precharged run that settles at 0 V or below prints a start ratio of 0 and t90 past its limit (the collapsed stand-in of ``tests/test_doubler_benches.py``).

Review of the third turn's issues
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - I1
     - The trough of a settled start over the precharged mean reads 98.45 to 98.77% at VDD 1.08 V, half a point from the row.
     - ``start_ratio_pct`` divides mean by mean.
     - the rippling stand-in of ``tests/test_doubler_benches.py``, which reads 100% with its trough 25 mV low
   * - I2
     - signoff fails every spec row of a cell with no layout, so dropping a met row from the pending list turns CI red.
     - Each new or met row keeps its pending row with its schematic figure.
     - ``doubler:spec:startup_low_supply`` and the other ``doubler:spec`` rows in ``signoff/pending``
   * - I3
     - pytest reruns the sizing before signoff runs, and ``build/`` is empty then, so the sizing cannot read the primitives' report.
     - The measured plate parasitics live in a committed file that names their run.
     - ``design/doubler/plate_parasitics.toml``, which the sizing reads alone, and ``make plates-check`` after signoff in ``make test``; ``tests/test_plate_parasitics.py``
   * - I4
     - One pair of rings cannot enclose a row of CMOS gates.
     - The NMOS of a row share one pair of rings and the PMOS another.
     - in part: ``inverter`` and ``nor2`` draw their devices without rings in a row of fixed height with ``ring_row`` for one pair of rings round each kind, and the ring check passes two devices in one pair of rings (``pass_shared_nmos``, ``pass_shared_pmos`` in ``tests/test_rings.py``) and the test cells of both gates. Not built yet: a row of gates in the doubler's layout.
   * - I5
     - A delay row bounded only from above, at fan-out four, fails a correct delay cell and passes a fast one.
     - Each gate is timed into its real load inside a window from the sizing's least to greatest delay.
     - ``inverter_delay`` and ``nor2_delay`` in ``signoff/primitives.toml``, each bounded on both sides from ``[cp_doubler.gate_delays]`` of ``sizing.toml``, with the gates between copies of their neighbours in the block. The extracted delay cell misses its upper bound (3.65 ns at ss 125 C), which stands in ``signoff/pending``.

Bench plan review
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A well-settled pump prints a drift of about 0.001 mV, which signoff reads as a figure without its unit's prefix, so the settled row fails a healthy pump.
     - ``drift_mv`` is the size of the change of the window means, and the pump bench lists it in ``as_printed``.
     - ``signoff/doubler.toml``, and the rising and falling cases of ``tests/test_doubler_benches.py``.
   * - R2
     - A level shifter bench on its own instantiates no listed cell, so signoff stops on it and the whole run fails.
     - The levelshift bench runs the whole ``cp_doubler`` with VOUT held by a source, and the top of the block names P1 and P2.
     - ``levelshift.ton_ns`` and ``levelshift.toff_ns`` at every corner at VDD 1.08 V in ``signoff run signoff/doubler.toml``, and P1 and P2 in the probe list (``tests/test_schematics.py``).
   * - R3
     - A startup run that ends 5 periods after t90 reads a mean VOUT of 1.58 V at tt, so a healthy pump fails a 1.95 V end row.
     - The start from 0 V runs 36 periods, at least 25 after the slowest t90 (0.50 us, 10 periods, at ss -40 C and VDD 1.08 V on the schematic), and ``vout_end_v`` is the least VOUT of its last 5 periods.
     - ``startup.vout_end_v`` and its row ``startup_vout`` in ``signoff run signoff/doubler.toml``.
   * - R4
     - The only VOUT figure in signoff's value table was the minimum, which holds the ripple trough, so droop read 22% off.
     - The pump bench prints ``vout_avg_v``, with a project row ``vout_avg`` at 1.95 V.
     - ``signoff run signoff/doubler.toml``, row ``vout_avg``.
   * - R5
     - Once the layout exists ``signoff run`` simulates only the extraction, so the comparison without plate terms would read extracted figures, about 6 points under its prediction.
     - The comparison runs ``signoff sim signoff/doubler.toml pump --schematic`` at tt and ss 125 C and refuses a value table whose netlist column says layout.
     - ``design/doubler/compare.py`` (``make compare``), and the layout case of ``tests/test_compare.py``.

Test cells
----------

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The tap ring test cells held no device, so LVS had nothing to compare, and a test of shapes cannot show that a ring reaches a device's body.
     - Each tap ring test cell encloses one small lv device of its kind, with its body on B.
     - ``signoff run signoff/primitives.toml --only drc,lvs``: ``test_tap_ring_p`` and ``test_tap_ring_n`` clean in DRC and matched in LVS with the ports D G S B.

Gate rows before layout
-----------------------

The primitives' signoff run on 30c7499 left three faults of the gates and of ``switch`` open, which had to be mended before the doubler's drive side is drawn from them.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - G1
     - The delay cell's threshold read 0.476 V at ff 125 C, under the 0.48 V of ``inverter_threshold``, because its 0.3/2 um PMOS is weak against its 0.15/2 um NMOS there.
     - The sizing picks the delay cell's PMOS as the narrowest that keeps the threshold 20 mV inside the row at every corner (0.4 um). The bench's threshold sweep, which read 8 mV low through the driving cell at 1 mV steps, now steps 20 uV.
     - ``inverter_threshold`` in ``signoff run signoff/primitives.toml`` on 45896d3, least 0.506 V at ff -40 C; the choice's cases in ``tests/test_sizing_sweeps.py``, and the sizing's threshold against the bench at ff 125 C in ``tests/test_sizing_decks.py``.
   * - G2
     - After extraction the delay cell took 3.65 ns at ss 125 C against the 2.841 ns of ``inverter_delay``. A and Y ran side by side, and 2.45 fF between them nearly doubled the cell's load. The sizing's drive-side runs held none of the gates' drawn capacitance.
     - ``inverter`` brings Y out at the far end of the drains from A and contacts each gate under its source bus only (0.46 fF from A to Y). The sizing's drive-side runs hold each gate's drawn capacitance from ``design/doubler/gate_parasitics.toml``, and ``make test`` fails a fresh extraction that reads more.
     - ``inverter_delay`` in ``signoff run signoff/primitives.toml`` on 45896d3, at most 2.564 ns at ss 125 C; ``make parasitics-check``; ``tests/test_gate_parasitics.py``, and the deck test of ``tests/test_sizing_decks.py``.
   * - G3
     - ``switch`` drew the Metal1 source and drain columns of a finger under 0.43 um too small for M1.d (0.09 um2), and ``inverter`` and ``nor2`` widened their own columns to work round it.
     - ``switch`` lengthens such a column past its finger until it meets M1.d, and the gates draw their devices with it alone.
     - ``test_switch_lv_nmos_0p15``, ``test_switch_hv_pmos_0p30``, ``test_switch_lv_pmos_0p42`` and ``test_switch_hv_nmos_0p44`` clean in DRC in ``signoff run signoff/primitives.toml`` on 45896d3; the column tests of ``tests/test_switch.py``.

Review before the layout
------------------------

The schematic of the revision that added the load step and stress benches was measured outside CI on a stand-in for the extraction (see Extraction stand-in in the doubler's guide), and the sizing was run with the measured plate parasitics. Three faults of the sizing came out of it, and one item of the issue "Sizing repairs before layout" had not been built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - M1
     - On the stand-in with the plates at the measured values times 1.5 and split fingers, efficiency was 71.79% at ss_hot, under the row. The sizing had picked its capacitors with the plates at the rows' limits, and larger capacitors bought nothing once their plates were counted.
     - The sizing picks its sizes with the measured plates times 1.5 and is held to the stand-in. Larger capacitors alone buy nothing: on the stand-in of the revision that added attempt 2 (scratch copies of ``sizing.toml``, ``make standin``), flying units of 52.5 to 62.5 um and charge switches of 50 to 80 um read 67.76 to 68.00% at ss_hot against 67.93% for the pick, because the plates of a larger capacitor cost what its lower droop saves. The fix is charge reuse of the bottom plates (attempt 3 of the efficiency study): the plates share their charge before each edge, which halves what the plates and the pump nodes cost.
     - in part: ``make standin``, ``make compare`` and attempts 2 to 4 of the efficiency study. With the plates' sharing the stand-in reads at least 68.83% at ss_hot (``make standin`` on the revision that added attempt 3), 0.90 points more than attempt 2, and 65.57% with the plates at the rows' limits, 2.62 points more. The row stays in ``signoff/pending`` with that figure.
   * - M2
     - With the plates at the rows' limits the sizing read 69.84% at ss_hot against 67.96% on the stand-in, 1.9 points high, and its runs held no junction capacitance of split fingers.
     - The sizing's device and drive-side runs split every device into its fingers and hold each part's drawn capacitance, and its prediction with the measured plates is held to the stand-in within 1.5 points at tt and ss_hot. The chains' loss is taken as the drive side's charge beyond what the charge switches pass on, which closed a gap of about 12 uW at tt.
     - ``make compare`` on the revision that added this row: 69.98% against 69.98% at tt and 69.08% against 67.93% at ss_hot; ``test_tt_run_is_within_the_windows_of_the_sizings_prediction`` in ``tests/test_standin.py``; the hand calculation of the plate loss in ``tests/test_sizing_models.py``.
   * - M3
     - With the measured plates the drive-side run ``drive_w30_ss_hot`` failed its first time step under ``uic``, and without ``uic`` the run ``lead_f3_r0_ss_cold_1.32V_2.190V`` failed its operating point, each stopping the sizing.
     - Every drive-side run starts from the state just before a clock edge in steady state, with each gate node set from the logic and the pump nodes held for the operating point.
     - both decks in ``tests/cases/sizing/``, run as they were and from the start state in ``tests/test_sizing_runs.py``, with the start state's own cases
   * - item 5
     - The sizing took its plate parasitics from the rows' limits, and the committed file of measured values with its check after signoff, item 5 of "Sizing repairs before layout", had not been built, nor named in that issue's closing note.
     - As I3.
     - as I3, with the sizing's prediction at the rows' limits printed beside (``predicted_at_limits`` in ``sizing.toml``)


Stress on the schematic
-----------------------

The same review flattened the stress runs apart from the probe writer, which gave the bench's figures and found two more faults. A later run of the block through a power-down found one more. The rows below also follow the two stress rows that the schematic had not met.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - M4
     - A second forward-biased junction was hidden behind the worst: the PMOS drain of the dead-time cell ``DT2B`` over VDD by 0.36 V at ss -40 C and VDD 1.32 V (0.33 V at tt), past the 0.3 V row, which no figure showed because each row prints only its worst pair.
     - The stress bench echoes every pair over its row's limit with its device, terminals, value and time, with the limits read from the specification's table, and the dead-time cells are mended with the lv stress.
     - the echo tests of ``tests/test_stress_probes.py`` (two pairs over the limit in both orders, one under, one just past and one just under each limit, a missing or garbled table); ``signoff run signoff/doubler.toml`` on the revision that mended the stress rows, where the echo names the junctions of ``MWA`` and, at ss -40 C and VDD 1.2 V, ``LS_P`` at the first clock edge of the start
   * - M5
     - The gate of the level shifter's buffer PMOS ``LS_BP`` sat 3.282 V from its well at ss -40 C and VDD 1.32 V, 20 mV under the limit, before the charge reuse of the bottom plates, and 3.218 V after it.
     - A capacitor from each well to VDD keeps the well from following its pump node's overshoot, so the hv stress keeps 100 mV on the schematic.
     - ``stress_hv`` in ``signoff run signoff/doubler.toml`` on the revision that mended the stress rows: at most 3.153 V, at ss -40 C and VDD 1.32 V (``LS_P`` drain against VOUT), 147 mV under the limit
   * - ``stress_lv``
     - The long-channel dead-time cells kicked their outputs from -0.39 to +1.68 V at VDD 1.32 V, 1.72 V across the next inverter at tt, and the second cell of each delay line read 1.64 V with its PMOS drain 0.32 V over VDD.
     - A short pull-up and a PMOS capacitor on each dead-time cell, the narrowest that keeps its output within 0.1 V of the rails, which the sizing picks; 0.75 um channels in the first cell of each delay line.
     - met on the schematic in ``signoff run signoff/doubler.toml`` on the revision that mended the stress rows, at most 1.593 V at ff 125 C and VDD 1.32 V (a bottom plate over VDD early in the start from 0 V), 57 mV under the limit, short of the 100 mV aimed at; the dead-time load's choice in ``tests/test_sizing_sweeps.py`` and its deck in ``tests/test_sizing_decks.py``. The row stays in ``signoff/pending`` until the layout exists.
   * - ``well_forward``
     - At the first plate edges of the start from 0 V a pump node rose by VDD before its well switch lifted the well: 0.50 V at ss -40 C and VDD 1.32 V, during the supply's ramp.
     - A capacitor from each well to VDD and a wider switch from the pump node; three attempts are recorded under Stress in the doubler's guide.
     - unmet: at most 0.456 V at ff 125 C and VDD 1.32 V in ``signoff run signoff/doubler.toml`` on the revision that mended the stress rows, at the plate's rise after the first sharings of the start; in ``signoff/pending`` with its attempts
   * - power-down
     - VDD returning fast while VOUT is still charged fails ``stress_hv`` (see Stress in the doubler's guide).
     - A least return time for VDD, in Ports of the doubler's guide.
     - no bench, since the stress bench starts only from 0 V

Review of the layout and repair issues
--------------------------------------

One fresh reviewer read the plan and the draft issues for the repairs and the layout, with the test cells' extractions at hand. Three of its findings bear on the first parts of the layout.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - P1
     - The wiring budgets would have been held against whole nets, while the parts' own drawn capacitance already exceeds several budgets with no route at all: about 35 fF on each pump node against 15 fF, 7 fF on each output gate against 5 fF.
     - The stand-in holds each part's own capacitance scaled from the test cells, each part's pins are held to the stand-in's values, and only the wire between parts is held to the budgets.
     - in part: ``make pins-check``, a step of ``make test`` after ``make signoff``, holds B1, B2, N1, N2, G1, G2 and VOUT of the pump core's extraction to the stand-in's part capacitors on each pin (``rampcell/check/pin_capacitance.py``, with the cases of ``tests/test_net_capacitance.py``); G1, G2 and VOUT read over the stand-in and stand in ``signoff/pending`` with their figures (see Layout in the doubler's guide). Not built yet: the budgets held to the wire between parts, which needs the whole block.
   * - P3
     - Two tests would have checked what signoff checks: via enclosures in a unit test repeat DRC, and a test of the four port labels repeats LVS.
     - The route helpers' unit test keeps cut counts, metals spanned and refusals, with enclosures left to DRC on a test cell, and the label test holds only the inner labels to the probe list.
     - in part: ``tests/test_route.py`` counts the cuts of a stack of every adjacent pair and of Metal1 to TopMetal1 against hand counts, and checks the refusals, while the enclosures and spaces are DRC's on ``test_route`` in ``signoff run signoff/primitives.toml``. Not built yet: the label test of the whole block against the probe list.
   * - P5
     - ``well_bias`` had no VSS port, so its well switches' guard rings could not be routed to VSS inside the part, nor traced there by name.
     - VSS joins its ports in both doublers' schematics, with the pump core's layout.
     - ``well_bias`` has the ports N, VOUT, W, VDD and VSS in both doublers, its guard rings are joined on Metal1 and labelled VSS, and it matches its netlist in LVS with 3 devices and 5 ports in ``signoff run signoff/doubler.toml``; ``make rings`` passes both its devices on VSS.


Sizing run time
---------------

The loss audit after charge reuse and the review of the next attempts found two faults in the time that the sizing's fresh run takes in CI and in how a faster run would be committed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - M10
     - On a clean clone with an empty HOME under ``taskset -c 0,1``, ``.ci/run`` took 34 min 16 s before any extraction of the block, and the fresh run of the sizing took 884 s of pytest's 1,103 s.
     - The sizing split by concern, with its fresh run within 300 s on two cores.
     - ``design/doubler/sizing.py`` and nine modules beside it, none over 600 lines and no function over 80 (see Doubler sizing), whose fresh run writes the committed files byte for byte (``tests/test_sizing.py``). Under ``taskset -c 0,1`` with ``JOBS=2`` the fresh run of c02c8e4 took 4 min 9 s to 4 min 13 s in three runs with 147 ngspice runs, and the grid before it 11 min 59 s with 417, on the same machine in the same hour. An hour earlier, on the same machine, the search took 5 min 26 s and the grid 13 min 13 s.
   * - Q5
     - If the stand-in preferred the grid's pick, ``make sizing`` would still write the search's, and the fresh-run test would fail. A run cache keyed by the whole deck never hits across sweeps, because each title names its run.
     - The search's bracket or tie rule is set until it returns the grid's pick, only what ``make sizing`` writes is committed, and runs are keyed by their deck without the title line.
     - The searches of the output switch, the driver and the sharing switch pick the grid's sizes, and ``make sizing`` with them writes ``sizing.toml`` byte for byte as the grid did, so no stand-in run was needed. ``tests/test_sizing_pick.py`` holds the tie rule and the misses at the narrow end, ``tests/test_sizing_runs.py`` the run cache keyed by the deck without its title, and ``tests/test_sizing.py`` the committed files to a fresh run.
