Doubler sizing
==============

Both doublers are sized by ``design/doubler/sizing.py`` before any schematic is drawn. The script reads the operating point and the targets from the specification's table (``signoff/doubler.limits.toml``), the plate parasitics that the primitives' signoff run measured (``design/doubler/plate_parasitics.toml``) and the drawn capacitance of the gates and switches (``gate_parasitics.toml`` and ``switch_parasitics.toml`` beside it), simulates each part of the block that sets a loss or a delay in small ngspice runs, and writes every device of ``cp_doubler`` and ``cp_latch_doubler`` to ``design/doubler/sizing.toml``. The schematics and the layout take their sizes from that file, so you change a size by changing the script and running it again, never by editing the file.

Run it with::

    make sizing

It runs about 150 short ngspice runs, one thread each and as many side by side as the machine has cores (``make sizing JOBS=2`` to share them). Every device in them is split into one device per finger and carries its own drawn capacitance, as the extraction will have it. A deck that differs from one already run only in its title line, which names the run, is not run again and takes that run's log. The script reports each sweep with its count of runs as it starts, and each run's name and time as it ends. It then prints the tables below, writes ``sizing.toml``, ``doc/sizing_tables.rst`` and ``doc/doubler_sizes.rst``, and exits with 1 and one line naming the fault when an input is missing or garbled, a run fails, or a size is one that ``switch`` or ``cap_array`` would refuse. The earlier files are then left as they were. Each run keeps its deck and log in ``build/sizing/``.

The fresh run of c02c8e4, which brought in the searches and the run cache, makes 147 ngspice runs, and the grid of every width before it made 417. Under ``taskset -c 0,1`` with ``JOBS=2``, one run after the other on the same machine, the grid took 11 min 59 s and the search 4 min 11 s, and two more runs of the search took 4 min 9 s and 4 min 13 s. The same machine is not steady, though. An hour earlier the grid took 13 min 13 s and the search 5 min 26 s, over the 300 s that the plan allows it (see Sizing run time in the design review).

The script is ``design/doubler/sizing.py`` and the modules beside it, each of one concern, which import only those above them in the table.

.. list-table::
   :header-rows: 1

   * - Module
     - Concern
   * - ``sizing_spec.py``
     - the specification's operating point, targets and corners, the design margins and the ranges searched
   * - ``sizing_circuits.py``
     - the reference devices, the gates, the level shifter, the drive side and each block's devices
   * - ``sizing_parts.py``
     - the devices' lines in a deck, split into fingers, with each part's drawn capacitance and the wiring budgets
   * - ``sizing_runs.py``
     - the ngspice runs, the run cache, failed runs and the start state
   * - ``sizing_decks.py``
     - the decks of the device, threshold, level shifter, drive-side, delay cell and dead-time runs
   * - ``sizing_models.py``
     - the device data and the hand models: on-resistance, droop, ripple, losses and the prediction
   * - ``sizing_pick.py``
     - the picks: the worse corner, the golden-section search, and the best pump for one output switch
   * - ``sizing_sweeps.py``
     - the sweeps, each a set of runs and the figures read from them
   * - ``sizing_writers.py``
     - ``sizing.toml``, the tables of ``doc/sizing_tables.rst`` and those of ``doc/doubler_sizes.rst``
   * - ``sizing.py``
     - the order of the choices and the command

Operating point and targets
---------------------------

The script takes VDD (1.2 V) and the corners from the table's ``[[corner]]`` entries, the supply range (1.08 to 1.32 V) from every VDD that a row is held at, and the load (100 uA) and clock (20 MHz) from the table's opening sentence, where alone they are stated. The targets are the ``vout``, ``ripple`` and ``efficiency`` rows. Sizes are chosen at the worse of tt and ss_hot, with 100 mV of margin over the VOUT row and the ripple held to three quarters of its row, so that mismatch, extraction and the load step have room.

The plate parasitics are those that the primitives' signoff run measures on ``test_cap_array`` at its worst corner (0.653% of C for the bottom plate and 0.108% for the top, both at ss -40 C), times 1.5 for the arrays' buses, which the test cell does not have: 0.980% and 0.162%. The script reads them only from ``design/doubler/plate_parasitics.toml``, which names the signoff run they came from, and a missing or garbled file, or one whose values exceed the rows' limits, stops it with one line naming the file and line. ``make plates`` writes the file again from the last primitives run, and ``make test`` fails when a fresh run reads a worst-corner share above the file's measured value (``make plates-check``).

The sizes are chosen with these plates. The figures are printed three times: with them, with the plates at the limits of the ``cap_array_bottom_parasitic`` and ``cap_array_top_parasitic`` rows (2.0% and 1.5%, the worst that the primitives' signoff lets through), and as the schematic has the block, with the plate terms set to zero and from device and drive-side runs without split fingers or drawn capacitance (see Drawn parts). The last set is the one to compare with a schematic simulation, because the kit's cap_cmim model has no plate parasitics and the schematic no wiring inside its parts. The first is held to the extraction stand-in (see Extraction stand-in in the doubler's guide).

Models
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Model
   * - slow-switching resistance
     - R_SSL = 1 / (2 f C_fly)
   * - fast-switching resistance
     - R_FSL = R_MN + R_MP + R_up + R_down, one conduction path
   * - VOUT mean
     - VDD + VDD C_fly / (C_fly + C_top) less (I + I_shifters) sqrt(R_SSL^2 + R_FSL^2)
   * - ripple and VOUT minimum
     - the flying capacitor refills CO through R_MP + R_up within the output switch's conduction time, and CO alone carries the load in the gap
   * - efficiency
     - VOUT I over VOUT I plus every loss below

On-resistance per um of width comes from an operating point of each device at its bias in the pump, with 100 mV across it. The charge switch has its body at VSS, and the output switch has its body at its source, the higher of pump node and VOUT. With the body at VSS a PMOS forward-biases its source junction and reads many times too low. A high pump node sits at about VOUT, not at 2 VDD, and it is both the other charge switch's gate and the output switch's source. Both switches are therefore biased with that node at the VOUT that the sizing aims at (the VOUT row plus its margin) plus the 100 mV. At ss_hot a 50 um charge switch reads 1233 ohm so against 366 ohm with its gate at 2 VDD, and the droop follows the first.

C_top is the top-plate parasitic plus the device capacitance on the pump node, which the script takes from the charge that each device, split into its fingers and with its drawn capacitance, draws as its node moves from VDD to 2 VDD. The capacitors' values at each corner come from two cap_cmim units of different size, so both the area and the perimeter term are the kit's.

The ripple model solves the charge balance of one half period. The output switch conducts for t_c, and in that time the flying capacitor must replace through the path resistance the charge that the load takes over the whole half period. The peak-to-peak ripple is the rise of VOUT from turn-on to the point where the switch current has fallen to the load current. With no path resistance this becomes I t_gap / CO + I t_c / (C_fly + CO), the drop in the gap and the step spread over CO and the conducting flying capacitor. The VOUT minimum is the mean less the mean's height over the trough in the same waveform.

Most of the ripple is the gap term, so it rests on the conduction time, which the drive-side run measures from the output gate's fall through VOUT less one threshold to its rise back through it. That run first loaded each bottom plate with its flying capacitor to ground. The plate then rose with a time constant of about 2.2 ns at ss_hot (the chain's pull-up into the whole capacitor), was seen high about 4 ns late, and the conduction time read 12.4 ns, against about 17 ns in the schematic's pump bench. The gap of 12.6 ns over CO alone gave 62 mV of ripple against 40 mV. In the block a rising plate lifts its pump node, and the capacitor carries only the charge that flows on, so the plate rises within a fraction of a nanosecond. The drive-side run now holds the real pump core, so its plates move as in the block (see Losses).

.. list-table:: Losses
   :header-rows: 1

   * - Loss
     - Counted as
   * - conduction
     - (2 VDD less VOUT) I
   * - bottom and top plates
     - C_plate VDD^2 f for each plate of each flying capacitor, less the share that the plates' sharing gives back (see Plate sharing)
   * - pump node devices
     - the device capacitance on each pump node, charged by VDD once per period, less the same share
   * - output gates and level shifters
     - 2 VDD times the current that the level shifters draw from VOUT, split into the output gates' own charge and the rest
   * - bottom-plate drivers
     - the drive side's charge per period beyond the charge that the charge switches pass on to VOUT, less both pump nodes' device charge and both flying capacitors' plate parasitics, each less the share that the sharing gives back, at VDD; this holds the delay lines, the sharing switch and its gates, and both chains of each driver
   * - clock driver
     - the clock driver's energy per period

A current drawn from VOUT costs 2 VDD times itself at the input, because the pump draws twice its output current from VDD. The driver, level shifter and clock driver figures are not estimates from gate counts. They come from transient runs of the whole drive side (clock driver, both bottom-plate chains, both level shifters) on the pump core (flying capacitors, charge switches, output switches and well switches), with the level shifters on VOUT held by a source, the pump core on its own 22 pF output capacitor and 100 uA load precharged to that VOUT, and each supply measured on its own. In steady state the charge switches pass on exactly the charge that the pump delivers (the stand-in reads 107.0 uA from VDD through them at tt, for 100 uA of load and 7.0 uA of level shifter current), so what the chains draw beyond that is their own loss together with the pump nodes' charge, which the pump node row counts for each size on its own and the chains' row therefore leaves out. An earlier form took the chains' loss as their charge less the charge that each plate pushes into its flying capacitor as it rises. That difference of two large integrals missed about 12 uW at tt, because the flying capacitor also passes charge that the node's capacitance returns later in the period, and it made the prediction 2.6 points high at tt and 4.2 at ss_hot against the stand-in. Every net between the parts carries its wiring budget in these runs, and every device its own drawn capacitance (see Drawn parts).

Level shifter and gate phases
-----------------------------

Each level shifter is a cross-coupled pair of sg13_hv PMOS loads on VOUT with sg13_hv NMOS inputs, and an sg13_hv inverter on VOUT that drives the output gate. The buffer keeps the pair small, so little current flows while the pair fights its inputs. A 0.3/0.6 um sg13_hv NMOS from the output gate to VSS, driven by the gate phase itself, lets the block start from 0 V (see Start-up in the doubler's guide). The buffer's pull-up sits in the output switch's well (see Stress in the doubler's guide). It is part of every level shifter run below, so its load on the output gate is in the delays. For each output switch width the script has nine sizes, three cores with three buffers each, and keeps the one that draws the least charge at tt and ss_hot among those whose turn-on delay (gate phase up to the output gate at half VOUT) and turn-off delay (gate phase down to the output gate at VOUT less one threshold) are both within an eighth of the period less the 0.5 ns lead. Each size is held to the delays at ss_hot and ss_cold at VDD 1.08 and 1.32 V, each with VOUT at 2 VDD and at 2 VDD less 0.45 V, the distance of the VOUT row below 2 VDD at 1.2 V. Within one core a wider buffer draws more charge, as it did at every width of the sweep on a80c167, so the script runs for its charge only the narrowest buffer left in each core. A size runs first at VDD 1.08 V with VOUT at 2 VDD, where the shifter is slowest, and at the other six conditions only if it keeps the delays there.

The clock driver makes two non-overlapping phases from CLK with two NOR gates. Two long-channel inverters in each feedback set the dead time between the bottom-plate phases, in which the plates share their charge (see Plate sharing). Each phase reaches its bottom-plate driver through a line of long-channel delay cells, and its gate phase is the NOR of the inverted phase and the inverted bottom plate. A gate phase therefore falls as soon as its phase falls, a line's delay before the plate. It rises only once the plate is seen high by an inverter with a weak pull-down, followed by as many pairs of short delay cells as the turn-on needs (none with the present sizes).

The second cell of each dead-time loop (``DT1B``, ``DT2B``) times the gap with a 0.15/1.5 um NMOS. Its pull-up is a short 0.3/0.13 um PMOS, because that edge sets no time, and a PMOS capacitor of 1 um channel length from its output to VDD (``DT1E``, ``DT2E``) takes up the charge of the cell's channels as its input switches. Without it the output of the long-channel cell that came before was kicked 0.35 V past either rail, which the stress bench read as 1.72 V across the next inverter and as the cell's PMOS drain forward-biased over VDD (see Stress in the doubler's guide). The script runs the phases alone, with the block's loads on them and the devices as the schematic has them, at every corner of the table at VDD 1.32 V, for capacitors of 0.3 to 2 um width, and keeps the narrowest that holds each cell's output within 0.1 V of the rails and the phases at least 0.7 ns apart at every corner. Each width runs first at ff -40 C, where the gap is shortest, and at the other corners only if it keeps the gap and the kick there. The gap is the one that the plates' sharing was sized in before the change (0.73 ns at ff -40 C and VDD 1.32 V), and 0.5 um would keep the kick but shorten the gap to 0.65 ns. ``[cp_doubler.dead_cell]`` in ``sizing.toml`` holds the choice, and the table ``Dead-time cell`` in ``doc/sizing_tables.rst`` every width tried, with the corners that a width missing at ff -40 C never ran marked as not run. A test holds the deck's figure for the cell that came before to the stress bench's (0.35 against 0.40 V at tt and VDD 1.32 V).

The first cell of each delay line has 0.75 um channels, as it takes the phase's fast edge. With 0.5 um it passed that edge on fast enough to kick the second cell's output 0.32 V over VDD at ss -40 C and VDD 1.32 V, forward-biasing that cell's PMOS drain past the 0.3 V row; with 0.75 um the kick is 0.27 V. With 1 um it was 0.23 V, but the second cell then read 2.843 ns in the primitives' ``inverter_delay`` bench at ss 125 C, over the row's 2.841 ns, and through the line the phase's two edges drew 0.25 to 0.3 ns further apart than with 0.5 um, which the plates' sharing lost.

The delay line is set from the longer of the two level shifter delays plus the 0.5 ns lead, at each corner and supply of the shifter's runs. The drive side as the schematic has it, without the drawn capacitance and so with a faster line, must keep the 0.5 ns lead at the sizing corners too, because signoff holds the schematic to the lead rows until the layout exists. Its runs are few and short, so the script first finds the least count of cells before the plates with which it does, from the count that the sharing switch was chosen with. The script then runs the whole drive side at every corner of the table and at the shifter's conditions, with every net between the parts carrying its wiring budget, from that count up, and adds cells before the plates until every turn-off lead is at least 0.8 ns (the 0.5 ns of the lead row and 0.3 ns kept for the extraction's split fingers). It then takes cells away again while that still holds, never below the schematic's count. At the nominal supply the lead conditions hold VOUT at the sizing corners' own figures, so their runs at tt and ss_hot are the final drive-side runs of the chosen sizes. Cells go in after the plate's rise until no output switch starts to turn on before its plate has risen to 80% of VDD. By then the plate has lifted its pump node to about the VOUT that the sizing aims at. It also requires at every condition that the sharing switch and a driver never conduct within 0.05 ns of each other (see Plate sharing). The same runs time both edges of the delay cell ``DL1_02`` and of the phase NOR ``NO1`` into their loads, and ``[cp_doubler.gate_delays]`` keeps the least and greatest of each over the conditions. The primitives' delay rows took their windows from these figures on the revision that added the rows, before the runs held the gates' drawn capacitance, and keep them.

Drawn parts
-----------

The device, level shifter, delay cell and drive-side runs see the devices as the extraction will: each device of several fingers split into one device per finger, and each part with its own layout capacitance as capacitors between its nodes. An inverter or NOR gate whose devices all have one finger takes the figures of the test cells ``test_inverter`` and ``test_nor2`` as the primitives' signoff run extracts them (between input and output, each pin and the rails, and for a NOR its second input and inner node), read from ``design/doubler/gate_parasitics.toml`` (see Drawn capacitance of the gates in the primitives' guide). Every other device, the switches, the level shifters and the chain's wide stages, takes the capacitance of the switch test cells of its kind, scaled per finger and per um of width, read from ``design/doubler/switch_parasitics.toml``. That file fits, for each pair of a device's pins and its guard ring, a term per finger and a term per um through the two test cells of the kind (``test_switch_hv_nmos`` at 60 um in ten fingers and ``test_switch_hv_nmos_0p44`` at 1.76 um in four, and the like for the other kinds), each rounded up so that the model never reads under either cell. The guard ring sits on ground in the runs. ``make switch-parasitics`` writes the file from the last primitives run and ``make test`` fails a fresh extraction that reads more (``make switch-parasitics-check``). The script reads only these two files, and a missing or garbled one stops it with one line that names the fault. The pair terms under no width, such as body to guard ring, cover both cells and so read above the extraction for a wide device (5.4 against 2.1 fF for the 40 um lv PMOS).

The gates' capacitance adds about 5.8 uW to the clock driver's loss at tt (13.72 against 7.96 uW as the schematic has it), because every gate's input line runs across its row past both rails, and with the wider PMOS it makes the delay cell 57 to 63% slower in its line (1.63 to 3.74 ns over the lead conditions, against 1.04 to 2.29 ns), where every node carries the capacitance of two gates. The split fingers and the parts' capacitance also make the level shifters slower: the worst turn-off delay over the shifter's conditions rises from 3.42 to 4.25 ns for a 40 um output switch, and is 4.04 ns for the chosen 20 um switch. The level shifter rows hold the schematic at VDD 1.08 V with VOUT at the sizing's value, where the chosen sizes meet them (see the doubler's guide).

The delay cell's PMOS is chosen before anything else. The script sweeps the cell's input at every corner of the table for PMOS widths from 0.3 to 0.6 um at 2 um, tried from the narrowest, and keeps the first whose threshold lies at least 20 mV inside the primitives' ``inverter_threshold`` row (0.48 to 0.72 V) at every corner, for the mismatch of the cell's single pair. The 0.3 um PMOS reads 0.480 V at ff 125 C, and the 0.4 um PMOS that the script picks reads 0.506 V at ff -40 C, its lowest. The table ``Delay cell threshold`` in ``doc/sizing_tables.rst`` gives every width tried at every corner, and ``[cp_doubler.delay_cell]`` in ``sizing.toml`` the choice.

Wiring budget
-------------

The layout adds wire capacitance on every net that runs between the parts, and the turn-off lead, the plate edges and the losses all feel it. Each such net therefore has a budget in ``[cp_doubler.wiring_ff]`` of ``sizing.toml``, and every drive-side and level shifter run of the script loads its nets with their budgets. The budgets come from this floorplan sketch of the block, about 300 by 250 um:

- C1 and C2 as mirror images either side of a central spine about 40 um wide, each a 2 x 2 array about 105 um square;
- in the spine, from the top, the charge switches, the output and well switches, and each level shifter with its ``gate_phase`` beside it;
- each ``bottom_driver`` (its two chains and the output stage) in a strip along the outer edge of its array, on the array's Metal5 sheet;
- ``plate_share`` (both delay lines, the sharing switch and its two gates) in the spine between the arrays' inner edges, where both Metal5 sheets reach it;
- CO below the spine and the arrays, and ``phases`` in a strip of sg13_lv gates along the bottom edge, under the spine.

The capacitance per um is taken from the kit's Magic extraction rules: a 0.2 um Metal2 wire over substrate has 18.2 aF/um2 and 34.8 aF/um of fringe on each side, about 0.073 fF/um, and TopMetal1 has 5.6 aF/um2 and 37.4 aF/um.

.. list-table:: Wiring budget
   :header-rows: 1

   * - Net
     - Route
     - Metal and length
     - Estimate (fF)
     - Budget (fF)
   * - D1, D2
     - from ``phases`` at the bottom edge up the spine to its ``gate_phase`` and to ``plate_share``
     - Metal2, 150 um and 100 um
     - 18
     - 40
   * - U1, U2
     - from ``plate_share`` in the spine across under both arrays to both ``bottom_driver`` strips, the pull-up of one and the pull-down of the other
     - Metal2, 300 um
     - 22
     - 30
   * - BD1, BD2
     - the pull-down's gate from its ``bottom_driver`` back under the array to ``plate_share``
     - Metal2, 130 um
     - 9.5
     - 20
   * - B1, B2
     - the driver's output onto its Metal5 sheet, and from the sheet's spine edge to the sense inverter of ``gate_phase`` and the sharing switch
     - Metal5 stub and Metal2, 20 um
     - 2
     - 10
   * - P1, P2, PB1, PB2
     - from ``gate_phase`` to the level shifter beside it
     - Metal1 and Metal2, 25 um
     - 2
     - 5
   * - G1, G2
     - from the level shifter to the output switch's gate contacts at both ends
     - Metal2, 30 um
     - 2.2
     - 5
   * - N1, N2
     - TopMetal1 strap from the array's top plate into the spine, and the via stack down to the switches
     - TopMetal1 10 um wide and 25 um long, and Metal1 straps
     - 5
     - 15
   * - W1, W2
     - from the well switches beside the output switch to the level shifter's buffer PMOS in the spine
     - Metal2, 60 um
     - 4.4
     - 10
   * - VOUT
     - TopMetal1 from the output switches to CO
     - TopMetal1 10 um wide and 100 um long
     - 14
     - 30

The top plates' own parasitic is the ``cap_array_top_parasitic`` row and the bottom plates' the ``cap_array_bottom_parasitic`` row, so the N and B budgets hold only the wire beyond the plates. The N budget joins the pump node's device capacitance in the models, and the VOUT budget costs nothing in them, because VOUT barely moves in a period.

Both delay lines sit in ``plate_share`` in the spine. D1 and D2 then carry the plate phases from the NOR gates of ``phases``, no long-channel delay cell drives more than the next cell of its line, and the long wires U1 and U2 to both drivers are driven by an inverter of 1/2 um.

Start state
-----------

Every drive-side run starts from the state the block is in just before a clock edge in steady state, which every point of every sweep reaches. The clock is low, so the first phase, its delay line and its bottom plate are high, its gate phase is high and its output switch conducts. The script finds each gate's level by following the logic from the low clock, gives every gate node and the level shifters' nodes that level as a ``.nodeset``, and holds the pump nodes, wells and VOUT at their values with ``.ic`` for the operating point (the high node at VOUT, the low one at VDD). The transient then starts from that operating point. Two runs stopped the sizing before this: ``drive_w30_ss_hot``, which under ``uic`` failed its first time step ("timestep too small" at the initial timepoint), and ``lead_f3_r0_ss_cold_1.32V_2.190V``, whose operating point failed once ``uic`` was taken out. Both decks are kept in ``tests/cases/sizing/``, and ``tests/test_sizing_runs.py`` runs each as it was, where it still fails, and the same run from the start state, where it gives every figure. A run that still fails stops the sizing with its name.

Supply range
------------

The benches precharge VOUT near where it settles, and at VDD 1.08 V that is about 0.3 V under the value at 1.2 V. The script therefore predicts the mean VOUT at tt at 1.08, 1.2 and 1.32 V with the chosen sizes, from device runs and drive-side runs repeated at each supply (the high pump node and the held VOUT scaled with VDD), and writes them to ``[cp_doubler.supply]`` in ``sizing.toml``. The benches' precharge is the straight line through those points in the bench's ``vdd`` (see Benches in the doubler's guide). The run that wrote the present files predicts 1.894 V at 1.08 V and 2.455 V at 1.32 V. An earlier run predicted 1.851 V at 1.08 V, against 1.901 V that the precharged part of the startup bench settled at on the schematic at tt (``signoff sim signoff/doubler.toml startup --schematic --at vdd=1.08``), 2.6% low, and 2.406 V at 1.32 V against 2.425 V.

Choices
-------

The output switch runs from 5 to 40 um in steps of 5 um, always with ten fingers, so that a tenfold cut of its finger count keeps the finger width. For each width the script picks the charge switch (20 to 160 um, ten fingers), the flying capacitors (2 x 2 square units of 40 to 75 um) and the output capacitor (the smallest array that meets the ripple target) that give the highest efficiency at the worse corner while VOUT and ripple keep their margins and the units of all three arrays stay within 0.05 mm2. In the sweep every width has a bottom-plate driver of 20/40 um. The width with the highest efficiency at the worse corner is chosen. Its bottom-plate driver is then chosen from 5/10 to 20/40 um in the same way, among drivers whose plate time constant is at most a tenth of the half period, each with the drive-side runs of its own timing.

The efficiency at the worse corner rises to one best and falls again over each of these widths, so the script finds the best by a golden-section search over the grid, which runs only the widths that it needs. A width that misses the VOUT or ripple target scores below every other, and such widths lie at the narrow end. Of two equal scores the narrower width wins, as on the grid. On c02c8e4 the searches ran the output switch at 15, 20 and 25 um, the driver at 5/10, 10/20 and 15/30 um and the sharing switch at 2 x 4, 2 x 8 and 2 x 16 um, and ``sizing.toml`` came out byte for byte as the grid of every width had written it, with 20 um, 10/20 um and 2 x 8 um.

With the measured plates a larger flying capacitor gains about as much in droop as its plates and its larger output capacitor cost, so efficiency is flat over the choices near the pick. On the stand-in, charge switches of 50 to 80 um and flying units of 52.5 to 62.5 um read between 67.76 and 68.00% at ss_hot, the worst corner of each (see Attempt 2 in Efficiency study).

Each output switch's well is held by a pair of 2/0.5 um sg13_hv PMOS well switches, the same in both doublers, because they carry only the well's own charge.

The latch-type doubler keeps the flying and output capacitors, charge switches, bottom-plate drivers and plate sharing, and gets the narrowest output switch (in steps of 5 um, ten fingers) whose VOUT minimum at the worse corner reaches that of ``cp_doubler``. Its drive side is the same clock driver without the delay lines, gate phases and level shifters.

Note that the latch model leaves out the current that flows back from VOUT through an output switch while both pump nodes are low in the dead time and while they cross. Its efficiency is therefore an upper bound. In the Feasibility runs (the table of decks) the latch-type deck reached 75.0% against 77.3% for the four-phase deck, although only the second pays for level shifters.

Plate sharing
-------------

Before a plate falls and the other rises, both bottom-plate drivers let go and a switch joins B1 and B2, so each plate, and the pump node that it carries, moves towards half VDD on the other's charge; then the drivers take each plate the rest of the way. Each driver's output devices are driven apart: the pull-up from its own phase's enable through an even count of stages, the pull-down from the other phase's enable through an odd count, one more than the pull-up's, so the pull-down is the last to let go. ``plate_share`` holds both delay lines, a small inverter and a 1/2 um inverter after each, which give the delayed phase r and its enable U, and the sharing switch: two sg13_lv NMOS in series between the plates. One is gated by the NOR of both delayed phases, so a phase that rises opens the switch one NOR's delay after its enable starts, a chain's delay before its driver takes a plate. The other is gated by the NOR of both pull-downs' gates, so the switch closes only once they have let go. The output and charge switches are off through the sharing, because the gate phase falls a delay line ahead of the plate.

The sharing's saving enters the models through one share: the level that the rising plate has reached, as a share of VDD, where the sharing ends, read in each drive-side run. The plates' and the pump nodes' losses are counted at one less that share, and the drive-side runs hold the flying capacitors' plate parasitics (the measured values times 1.5) on B and N, so the chains' loss is taken with the same share. With the plates joined to exactly half VDD this gives back C VDD^2 f / 2 of each plate's C VDD^2 f, which ``tests/test_sizing_decks.py`` holds to a drive-side run with 200 fF on each bottom plate. The loss tables give the saving on a row of its own, ``saved_by_sharing_uw`` in ``sizing.toml``.

The switch's width is searched from 2 to 16 um for each of its two NMOS in the same way, on the chosen driver and delay line, and the highest efficiency at the worse of tt and ss_hot is taken among the widths that keep at least 0.05 ns between the switch and a conducting driver (each gate at half VDD) and bring the plates within 10% of VDD of each other as the sharing ends, at both sizing corners. A narrower switch leaves the plates apart, a wider one costs gate charge. The delay line is then set as above, and every lead condition must keep the 0.05 ns; how near the plates come there is reported in the table of the drive timing, and at ss -40 C and VDD 1.08 V the plates end 26 to 27% of VDD apart, which costs only saving. ``[cp_doubler.sharing]`` in ``sizing.toml`` holds the switch, the least sharing time and dead time over the lead conditions and the share at each sizing corner.

A plate that stops near half VDD may cross it more than once. The drive-side runs therefore start each plate phase where the plate reaches 80% of VDD, and the pump bench's lead (``design/doubler/nest.py``) takes a phase only where the plate reaches that level, from its last rise through half VDD before it.

Results
-------

The tables below were written by the run of ``make sizing`` that wrote ``design/doubler/sizing.toml``. A fresh run reproduces the three files exactly, which ``tests/test_sizing.py`` checks. The sweep tables hold the widths that the searches ran.

.. include:: sizing_tables.rst
