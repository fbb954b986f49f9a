Cross-coupled doubler
=====================

``cp_doubler`` pumps the 1.2 V core supply to about 2.1 V at 100 uA. It follows the cross-coupled scheme of the LTPS cross-coupled DC-DC converter paper, section 3, in which the output PMOS gates swing from 0 to VOUT rather than from VDD to 2 VDD. Its rival ``cp_latch_doubler`` is the latch-type doubler of the same paper, section 2, with the same capacitors, charge switches and bottom-plate drivers.

Two flying capacitors C1 and C2 carry the pump nodes N1 and N2 on their top plates. Their bottom plates B1 and B2 are driven between VSS and VDD in opposite phase, so each pump node moves between VDD and 2 VDD. The cross-coupled sg13_hv NMOS charge switches MN1 and MN2 recharge each node from VDD while the other node is high. The sg13_hv PMOS output switches MP1 and MP2 pass each node to VOUT while it is high, and the output capacitor CO holds VOUT. Each output gate (G1, G2) is driven from 0 to VOUT by a level shifter supplied from VOUT. The well of each output switch is held at the higher of its pump node and VOUT by two cross-connected sg13_hv PMOS well switches, and a small capacitor to VDD lifts it with the supply.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - VDD
     - supply
     - 1.2 V core supply, 1.08 to 1.32 V; after a power-down with VOUT still charged, VDD must take at least 1 us to return
   * - VSS
     - supply
     - ground and substrate
   * - CLK
     - input
     - 20 MHz clock, 0 to VDD
   * - VOUT
     - output
     - pumped rail

Both blocks have these ports in this order, in their symbols and their netlists. The inner nets B1, B2, G1, G2, N1, N2, P1, P2, W1 and W2 keep their names at the top of ``cp_doubler``, because the benches probe them and the layout labels them. Their list is ``design/doubler/probes.txt``. W1 and W2 are the wells of the output switches, on which the body rings of MP1, MP2 and the well switches sit, and the ring check accepts a body ring only on a net labelled in the checked cell. ``cp_latch_doubler`` has no G1, G2, P1 and P2, since its output gates are the opposite pump nodes.

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Schematic
     - Contents
   * - clock driver
     - ``clock_driver``, with ``phases`` and two ``gate_phase``
     - the non-overlapping plate phases D1 and D2 from CLK, and the gate phases P1 and P2 with their complements
   * - plate sharing
     - ``plate_share``
     - a line of long-channel sg13_lv delay cells for each phase, the inverters that give each delayed phase r and its enable U1 or U2, and the sharing switch: two sg13_lv NMOS in series between B1 and B2, gated by the NOR of both delayed phases and by the NOR of both drivers' pull-down gates BD1 and BD2
   * - bottom-plate driver
     - ``bottom_driver``, one for each of B1 and B2
     - an output stage on VDD whose PMOS and NMOS are driven apart, so it can let its plate go: the PMOS from its own phase's enable (UP) through a tapered chain of two sg13_lv inverters, the NMOS from the other phase's enable (DN) through a chain of three, its gate brought out as BD
   * - level shifter
     - ``level_shifter``, one for each output switch
     - a cross-coupled pair of sg13_hv PMOS loads on VOUT with sg13_hv NMOS inputs, an sg13_hv inverter on VOUT that drives the output gate, whose pull-up ``LS_BP`` sits in the output switch's well W, and an sg13_hv NMOS (``LS_NS``) from the output gate to VSS driven by the gate phase
   * - well bias
     - ``well_bias``, one for each output switch
     - the two cross-connected well switches, the one from the pump node (``MWA``) the wider, and a capacitor from the well to VDD
   * - pump core
     - ``pump_core`` (``latch_pump_core`` in the rival)
     - C1, C2 and CO as arrays of cap_cmim units, MN1, MN2, MP1 and MP2

``cp_latch_doubler`` uses ``phases`` directly and the same ``plate_share`` and ``bottom_driver``, and its output switches' gates are tied to the opposite pump nodes inside ``latch_pump_core``. The delay lines sit in ``plate_share``, so the wires from the clock driver carry the plate phases from the NOR gates of ``phases``, the long wires U1 and U2 to the drivers are driven by a 1/2 um inverter, and no long-channel delay cell drives more than the next cell of its line.

Phases
------

Each gate phase must sit inside its bottom-plate phase on both edges. An output switch then turns on only once its pump node has risen, and turns off before the node falls, so no charge flows back from VOUT. The gate phase falls as soon as its clock phase falls, a delay line ahead of the bottom plate, and rises only after the bottom plate has been seen high. Between the plates' edges both drivers let their plates go and the sharing switch joins B1 and B2, so each plate, and the pump node that it carries, moves towards half VDD on the other's charge before its driver takes it the rest of the way (see Plate sharing in Doubler sizing). The output and charge switches are off while the plates share. The table gives the edges of one clock period in their order in time. The second half of the period is the same with 1 and 2 exchanged.

.. list-table::
   :header-rows: 1

   * - Edge
     - Follows
   * - CLK rises
     - the external clock
   * - D1 falls
     - CLK, through the NOR gate NO1
   * - P1 falls
     - D1, through PI1 and the NOR gate PN1
   * - D2 rises
     - D1, through the two dead-time cells and the NOR gate NO2
   * - G1 rises to VOUT, MP1 turns off
     - P1, through the level shifter
   * - U1 rises, and the first gate of the sharing switch closes
     - D1, through its delay line in ``plate_share``, RJ1 and RI1; the gate is the NOR RG of both delayed phases
   * - B1's pull-up and B2's pull-down let go
     - U1, through the two stages of the pull-up chain and the three of the pull-down chain
   * - the sharing switch closes, B1 starts to fall and B2 to rise towards half VDD
     - BD2 low, through the NOR RK; at least 0.5 ns after G1 is one threshold below VOUT
   * - U2 falls, and the sharing switch opens
     - D2, through its delay line, RJ2 and RI2; the switch opens through RG as soon as the delayed phase rises
   * - B2 rises to VDD and B1 falls to VSS
     - U2, through B2's pull-up chain and B1's pull-down chain, after the switch has opened
   * - P2 rises
     - B2, seen high by the inverter SE2, through PN2
   * - G2 falls, MP2 turns on
     - P2, through the level shifter

In the quick transient of ``tests/test_schematics.py`` on the revision that added the plates' sharing (tt, VOUT precharged to 2.1 V, 100 uA, 40 periods), each output switch turns on at least 1.36 ns after its bottom plate has risen through VDD/2 and turns off at least 1.58 ns before its bottom plate starts to fall. VOUT averages 2.2291 V over the 40th period. The schematic's gates carry none of their drawn capacitance, which the sizing's delay line is set for, so its leads are shorter than the sizing's and than the extraction's will be.

Start-up
--------

From 0 V the first bottom-plate edges lift N1 and N2, the charge switches start to conduct, and VOUT is charged through the output switches until the level shifters, which VOUT supplies, can switch. Until then a level shifter cannot drive its output gate either way. The pull-down ``LS_NS`` gives the gate phase a direct path: whenever P is high it pulls the output gate to VSS, so the output switch conducts while its pump node is high, whatever VOUT is. In steady state it sits beside the buffer's NMOS, which pulls the same gate low in the same phase, and its 0.3/0.6 um adds little load to P and G.

Without it the block stalls at ss -40 C and VDD 1.08 V with 100 uA. The output gate then floats and follows its pump node through the output switch's gate capacitance, and sits near VOUT while the node is high. The output switch acts as a diode from the pump node to VOUT, which needs about 1.25 V across it for 100 uA at ss -40 C. VOUT stays near 0.65 V, below the level shifters' threshold, while the precharged pump settles at 1.6 V there.

The table gives the start from 0 V on the schematic of the revision that added the plates' sharing, from ``signoff sim signoff/doubler.toml startup --schematic --at vdd=1.08,1.2,1.32``, the same with ``--at iload=20u`` (at 1.2 V, and at 1.08 V for the ``startup_low_supply`` row) and with ``--at iload=20u --at vdd=1.32``. The start ratio is the mean VOUT over the last 5 periods of the start as a share of the precharged mean at the same corner and supply.

.. list-table:: Start from 0 V at 100 uA and at 20 uA: t90 (us) and start ratio (%)
   :header-rows: 1

   * - Corner
     - 1.08 V, 100 uA
     - 1.2 V, 100 uA
     - 1.32 V, 100 uA
     - 1.08 V, 20 uA
     - 1.2 V, 20 uA
     - 1.32 V, 20 uA
   * - tt
     - 0.47, 99.95
     - 0.31, 99.99
     - 0.24, 99.98
     - 0.32, 99.98
     - 0.24, 99.98
     - 0.21, 99.97
   * - ss_hot
     - 0.52, 99.91
     - 0.34, 100.00
     - 0.27, 100.00
     - 0.35, 100.00
     - 0.27, 100.00
     - 0.22, 99.98
   * - ss_cold
     - 0.62, 99.26
     - 0.42, 99.96
     - 0.29, 99.98
     - 0.45, 99.94
     - 0.30, 99.98
     - 0.24, 99.98
   * - ff_hot
     - 0.30, 99.99
     - 0.24, 99.98
     - 0.20, 99.97
     - 0.24, 99.99
     - 0.21, 99.98
     - 0.19, 99.97
   * - ff_cold
     - 0.36, 99.99
     - 0.26, 99.98
     - 0.21, 99.97
     - 0.29, 99.98
     - 0.22, 99.98
     - not read (see below)

Every start from 0 V works. At ff -40 C, VDD 1.32 V and 20 uA the precharged part of the run, which gives the settled VOUT that t90 and the start ratio are read against, stopped at 282 ns with "timestep too small" at D1, so neither figure was read there; the start from 0 V in the same run went through and ended at 2.579 V, beside 2.563 to 2.575 V at the other corners at that supply and load. A rerun of that precharged deck with a 20 ps step limit ran to 283 ns without a stop, so the stop is the simulator's at the bench's 200 ps step, not a stall of the block. The ``startup`` rows run at 1.2 V and at 1.08 V and are not affected.

At ss -40 C and 100 uA the supply was stepped by 20 mV in the same bench (``--corner ss_cold --at vdd=0.96,...,1.06``). With the pull-down the block starts, at a start ratio of at least 98%, down to 1.00 V (99.97%, settling at 1.195 V), and stalls at 0.98 V (53.5%). For the same sizes without the pull-down, a deck of the netlist with ``LS_NS`` removed, run outside the benches for 60 periods from 0 V, stalls at 1.08 V (0.67 V) and starts from 1.10 V (1.707 V, as from a precharge). The pull-down therefore moves the lowest starting supply from 1.10 to 1.00 V, 80 mV under the specification's 1.08 V. On the sizes of the revision that first drew it, the same search gave 1.12 V without and 1.04 V with it.

The pull-down cost 0.11 points of efficiency at tt (80.71% before, 80.60% after) and 0.05 points at ss 125 C (77.92% and 77.87%), from the pump bench on the schematic before and after it was drawn, on the sizes of that revision.

``cp_latch_doubler`` has no level shifters, and its output gates are the opposite pump nodes, so they swing only by VDD. In a run of the netlist of the revision before the plates' sharing, from 0 V at ss -40 C and VDD 1.08 V with 100 uA, outside the benches, it does not start: the load draws VOUT down to -0.81 V after 80 periods. Precharged to 1.8 V it settles at 1.56 V. It starts from 0 V at the same corner at VDD 1.2 V with 100 uA (2.14 V) and at VDD 1.08 V with 20 uA (2.07 V).

Benches
-------

The doubler's testbenches are drawn in xschem (``benches/xschem/pump.sch`` and ``startup.sch``), and ``make benches`` netlists them into ``build/benches/pump.sp`` and ``startup.sp``. Each places the ``cp_doubler`` symbol with VDD at ``{vdd}``, a CLK pulse from 0 to VDD at 20 MHz with edges of 0.2 ns, and the load as an ideal current source ``{iload}`` (100 uA) in the bench, through a 0 V source that measures it. Nothing else is added to VOUT. The clock period, the load and the precharge of VOUT come from ``sizing.toml``. The precharge follows the supply: it is the straight line in ``{vdd}`` through the sizing's mean VOUT at tt at 1.08, 1.2 and 1.32 V (``[cp_doubler.supply]``), so a bench at VDD 1.08 V starts near where the pump settles there. Each deck includes its measurement file (``benches/pump.control``, ``benches/startup.control``), so the tests of ``tests/test_doubler_benches.py`` run the same lines on stand-ins whose answers are known.

A measurement file reads the lengths of its run from ``.csparam`` values that the deck sets, so the counts of periods live in the testbench alone.

.. list-table::
   :header-rows: 1

   * - Measurement file
     - Set by the deck
     - Meaning
   * - ``pump.control``
     - ``period``, ``settle``, ``window``
     - the clock period, the periods before window A, and the periods in each of windows A and B
   * - ``startup.control``
     - ``period``, ``precharged``, ``started``, and ``.param vic``
     - the periods of the precharged run and of the start from 0 V, and the precharge of VOUT
   * - ``loadstep.control``
     - ``period``, ``settle``, ``after``, ``tstep``
     - the periods at 10 uA and after the step, and the time at which the load starts its 10 ns step to 100 uA, at a rising clock edge
   * - ``levelshift.control``
     - ``period``, ``periods``
     - the length of the run; the delays are taken on its last whole period
   * - ``stress.control``
     - ``period``, ``periods``
     - the length of the run; the load steps are the deck's own, and the probe lines that ``benches/stress_probes.py`` writes follow the file

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Prints
   * - pump
     - VOUT precharged to the sizing's mean VOUT at tt for the supply, 8 settling periods, then windows A and B of 6 periods each (1 us in all), 100 ps steps
     - ``vout_min_v``, ``vout_avg_v``, ``ripple_mv``, ``efficiency_pct``, ``drift_mv``, ``turnoff_lead_ns``
   * - startup
     - 25 precharged periods, whose last 5 give the settled VOUT, then 36 periods from every node at 0 V, 100 ps steps
     - ``t90_us``, ``vout_end_v``, ``start_ratio_pct``
   * - levelshift
     - VOUT held by a source at the precharge of the other benches, 6 periods; delays on the last whole period
     - ``ton_ns``, ``toff_ns``
   * - loadstep
     - 14 periods at 10 uA from the precharge, then the load steps to 100 uA in 10 ns at a rising clock edge, and 12 periods more
     - ``vout_min_v``, ``light_drift_mv``
   * - stress
     - VDD on in 4 ns and a start from 0 V with no load for 16 periods, then 100 uA for 10, no load for 10 and 100 uA for 8, with 10 ns steps, 100 ps time steps
     - ``hv_max_v``, ``lv_max_v``, ``well_forward_v``

The pump figures are taken over window B. ``vout_avg_v`` is the mean VOUT, ``vout_min_v`` the least, and ``ripple_mv`` the peak to peak. ``drift_mv`` is the size of the change of the mean between windows A and B. ``efficiency_pct`` is the power into the load over the power drawn from VDD and from the CLK source. ``turnoff_lead_ns`` is read by ``benches/pump_post.py`` from the waveforms of B1, G1, B2 and G2: for every phase of each output switch in window B, the time from the gate's rise through VOUT less one threshold to the start of its bottom plate's fall, where the plate leaves its peak by 5% of VDD. The threshold is that of a 1/0.5 um hv PMOS at 100 nA per square, taken from the operating point of a fixture in the bench. ``t90_us`` is the first time at 0.9 of the settled VOUT of the same corner, and ``vout_end_v`` the least VOUT over the last 5 periods of the start from 0 V. ``start_ratio_pct`` is the mean VOUT over those 5 periods as a share of the settled VOUT. Both are means, because a trough over a mean reads about half the ripple under 100% on a start that has settled.

``make benches`` netlists each testbench with the same sizes as ``make netlists``, so the deck's own copies of the block's subcircuits carry real sizes, and it fails a deck that still holds an unresolved size (``w=?``). signoff puts its own netlist in place of those copies, while a deck run by ngspice on its own, with the kit's models before it, uses them. On 30c7499, at tt, the three decks on their own gave signoff's figures to the printed digit (pump: 2.1418 V, 55.20 mV, 79.07%, a lead of 2.915 ns; startup: t90 0.296 us; level shifter at VDD 1.08 V: 1.270 and 1.854 ns), and ``tests/test_schematics.py`` holds the level shifter deck to it on every revision.

The pump, startup, load step and level shifter benches set ``.nodeset`` on D1, D2, N1 and N2, because the operating point of the whole block failed without it at ss -40 C. The level shifter bench took it on 45896d3, when a shorter delay line and a five-stage chain left its operating point at ss -40 C and VDD 1.08 V unsolved. The startup bench integrates with Gear's method, because on the same revision the trapezoidal rule lost its time step on the clock input's inverter at ff 125 C and VDD 1.08 V. At tt Gear moves t90 by 0.3 ns and VOUT by 0.4 mV, and costs about 28% more CPU time in that bench. Its steps are at most 100 ps, as in the pump bench, since the revision that mended the stress rows, where at 200 ps ngspice lost its time step in the precharged run at tt and VDD 1.2 V, 859 ns in, while the plates shared. On that deck run alone the finer step took 63 CPU-seconds, and t90 and the start ratio came out as at 150 ps to 0.2 ns and 0.01 points.

Every figure is printed in every run. Where a lead has no gate edge, or VOUT never reaches 0.9 of its settled value, the figure is printed past its limit (-1000 ns, 1e6 us) with a line that says why, so a broken block fails its rows and the run is never void. A precharged run that settles at 0 V or below gives a t90 of 1e6 us and a start ratio of 0, because every VOUT lies above 0.9 of a negative value.

``vout_min_v`` of the load step bench is the least VOUT from the start of the step to the end of the run, and ``light_drift_mv`` the change of the mean VOUT at 10 uA between the two pairs of periods before the step, which shows that the light load had settled.

The stress bench reads every terminal of every device. ``benches/stress_probes.py`` writes its probe lines into ``build/benches/stress_probes.control`` from the schematic netlist, so a device added later is probed without editing the bench. Each terminal is named by its net, resolved up the hierarchy to the node that ngspice uses in the bench, because extraction renumbers devices but keeps the schematic's net names. ``hv_max_v`` is the largest voltage between any two terminals of any sg13_hv device over the run, ``lv_max_v`` the same for the sg13_lv devices, and ``well_forward_v`` the largest forward voltage of any PMOS drain or source to its well, which is never negative. An ``echo`` line names the device and the terminal pair of each figure. VDD rises in 4 ns, before the first clock edge, because a supply that steps at the first time point with every node at 0 V couples spikes of 0.5 V through the whole block that no supply can make.

``ton_ns`` runs from P1 rising through VDD/2 to G1 falling through VOUT/2, and ``toff_ns`` from P1 falling through VDD/2 to G1 rising through VOUT less one threshold. A delay whose edges never come is printed as 1000 ns with a line that says why. The level shifter has no layout of its own, so its bench runs the whole block, as every bench must hold a listed cell.

``signoff/doubler.toml`` lists both blocks, the three benches and seven project rows: ``vout_avg`` (``pump.vout_avg_v`` at least 1.95 V), ``startup_vout`` (``startup.vout_end_v`` at least 1.95 V), ``turnoff_lead_low_supply`` and ``turnoff_lead_light_load`` (``pump.turnoff_lead_ns`` at least 0.5 ns at VDD 1.08 V and at 20 uA, in the runs that the stretch rows already make), ``startup_low_supply`` (``startup.start_ratio_pct`` at least 98% at every corner at VDD 1.08 V), and ``levelshift_ton`` and ``levelshift_toff``, each at most 2.8 ns at every corner at VDD 1.08 V. That bound leaves the 0.5 ns lead in a nest of 3.3 ns. The sizing's own nest is longer (``nest_ns`` in ``sizing.toml``), because its level shifter runs carry the wiring budget and reach VDD 1.32 V, and the rows keep the tighter bound. Until the layouts exist, signoff holds every row to the schematic, and the rows stand in ``signoff/pending`` because there is no extraction to hold them to.

Stress
------

The stress bench holds every terminal pair of every device to its row. The table gives the worst pair over the corners at each supply, from ``signoff run signoff/doubler.toml`` on the revision that mended the dead-time cells and the wells.

.. list-table:: Stress rows on the schematic, worst over the corners
   :header-rows: 1

   * - Row
     - Limit
     - VDD 1.2 V
     - VDD 1.32 V
     - Where
   * - ``stress_hv``
     - 3.3 V
     - 2.91 V
     - 3.15 V
     - ``LS_P`` drain hb against VOUT at ss -40 C and 1.32 V, where the buffer's pull-up ``LS_BP`` read 3.22 V before the mends
   * - ``stress_lv``
     - 1.65 V
     - 1.45 V
     - 1.59 V
     - a bottom plate 0.27 V over VDD early in the start from 0 V, at ff 125 C and 1.32 V (``SE_N`` gate to source); the second cell of a delay line reads 1.59 V at ss -40 C
   * - ``well_forward``
     - 0.3 V
     - 0.40 V
     - 0.46 V
     - a pump node ahead of its well (``MWA``) at the second and third plate edges of the start from 0 V

A faster return with VOUT still charged and no load fails ``stress_hv`` at VDD 1.32 V. A return in 10 ns does at tt and at both slow corners, and so does one in 50 ns after a 100 ns power-down at ss -40 C. The cause is that a level shifter which VOUT still supplies keeps its output switch on while VDD is off, so the first rise of that plate lifts the pump node by VDD above VOUT.

.. list-table:: ``well_forward_v`` on the schematic (V), the well switch ``MWA`` at every corner
   :header-rows: 1

   * - VDD
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 1.2 V
     - 0.379
     - 0.358
     - 0.328
     - 0.399
     - 0.402
   * - 1.32 V
     - 0.401
     - 0.396
     - 0.380
     - 0.456
     - 0.445

A row prints only its worst pair, so the bench also echoes every pair over its row's limit with its device, terminals, value and the time of its peak, as a line ``stress over limit: FIGURE DEVICE PAIR VALUE V at TIME ns, limit LIMIT V``. ``benches/stress_probes.py`` reads the limits from the stress rows of the specification's table, and a missing or garbled table stops it. On the revision above the pairs echoed are the junctions of ``MWA`` in both wells, at every corner, and at ss -40 C and VDD 1.2 V the level shifter's ``LS_P`` (hb 0.314 V over VOUT at 5.2 ns, at the first clock edge of the start). Before the mends the echo named, at VDD 1.32 V and ss -40 C, the dead-time cells (``DT1B_P`` and ``DT2B_P`` drain over VDD by up to 0.36 V, and 1.70 V across ``DT1C``), the second cells of both delay lines (``DL1_02_P`` drain 0.32 V over VDD) and ``MWA`` (0.50 V during the supply's ramp), and at tt and VDD 1.2 V the level shifter's ``LS_P`` (hb 0.32 V over VOUT at the first clock edge).

The mends, from the earliest, were these:

- A weak long-channel cell drove a NOR input. The NOR's series PMOS couples its inner node into that input whenever the other input switches, and the sense inverter's output swung to -0.52 V (1.84 V across ``SE_P`` at VDD 1.32 V). A pair of gate-sized inverters now sits after the sense inverter and after the dead-time cells.
- A rising pump node kicks its output gate up through the output switch's gate-drain capacitance, by 0.31 V over VOUT in steady state and 0.9 V at a start, which forward-biased the drain of the buffer's pull-up ``LS_BP`` in a well at VOUT. ``LS_BP`` sits in the output switch's well W, the higher of the pump node and VOUT.
- The long-channel dead-time cells ``DT1B`` and ``DT2B`` kicked their own outputs from -0.39 to +1.68 V at VDD 1.32 V. The kick is the charge of the cell's own channels, which leaves them into an output that carries only the next inverter's gate, whenever the cell's input switches. Each cell now has a short pull-up and a PMOS capacitor from its output to VDD (``DT1E``, ``DT2E``), which the sizing picks (see Doubler sizing), and its output stays within 0.1 V of the rails. The phases' gap in which the plates share is kept at 0.7 ns or more.
- The first cell of each delay line has 0.75 um channels in place of 0.5 um, so its edge kicks the second cell's output 0.27 V over VDD in place of 0.32 V.
- Each well has a 4.5 x 4.5 um cap_cmim capacitor to VDD (``CW``, about 31 fF), and the switch from the pump node ``MWA`` is 8 um in four fingers in place of 2 um. The capacitor lifts the well with the supply's ramp and holds it between the first edges, and it keeps the well from following the pump node's overshoot, which set the hv stress of ``LS_BP``, so that pair is no longer the worst and the row's worst fell from 3.22 to 3.15 V.

``well_forward`` stays unmet. Three attempts were recorded on the stress bench at every corner at VDD 1.2 and 1.32 V, on scratch copies of the schematic netlist of the revision before the mends with the capacitor written as an ideal element. Where the table gives two figures they are the worst ``well_forward_v`` and ``hv_max_v``.

.. list-table:: Attempts on the well bias
   :header-rows: 1

   * - Attempt
     - Change
     - Worst ``well_forward_v``, ``hv_max_v``
     - What it showed
   * - before
     - well switches of 2 um
     - 0.503 V (ss -40 C, 1.32 V, 4.2 ns), 3.218 V
     - the pump node follows its plate during the supply's ramp and at the first edges, and the well follows at about half of it until a well switch conducts
   * - 1
     - ``MWA`` of 6 and of 12 um
     - 0.502 V, 3.237 V; 0.503 V, 3.264 V
     - the later edges of the start fall under 0.4 V, but during the ramp no switch conducts below its threshold, and the well follows the pump node's peaks, so the hv stress rises (the earlier note gave 0.39 and 3.38 V for both switches at 6 um)
   * - 2
     - a capacitor from the well to VDD, 20 to 120 fF, with ``MWA`` of 2 to 24 um
     - 0.60 V, 3.160 V with 40 fF and 2 um; 0.435 V, 3.161 V with 30 fF and 8 um; 0.381 V, 3.203 V with 30 fF and 24 um
     - the ramp and the first edges are mended, but the capacitor loads the well against the plate's rise after the sharing, which lifts the still floating pump node by half VDD in about 0.1 ns; kept at 31 fF and 8 um
   * - 3
     - ``MWA``'s gate on the other pump node, with 30 fF
     - 0.380 V with 2 um, 0.392 V with 6 um, 0.55 V without the capacitor
     - with its gate on VOUT, ``MWA`` also pulls the well down to the pump node while VOUT is low; a gate on the other pump node stops that, but the fast edge stays
   * - beside them
     - a third switch from VDD to the well, its gate on VOUT
     - 0.47 V at 2 ns
     - its own source junction at VDD is the one forward-biased during the ramp

The mends together cost 0.15 points of efficiency at tt and 0.29 at ss 125 C on the schematic, and 0.29 and 0.33 points on the extraction stand-in (see Stress mends in the efficiency study). A well that outruns 0.3 V only at the start needs its pump nodes' first edges slowed or the wells precharged from a supply that is above the pump node at every instant, and the block has neither.

Note that the kit's process specification gives 3.3 V and 1.65 V as limits of VGS (sections HV-NMOS, HV-PMOS, NMOS and PMOS, the first two at 27 C and the least rated length), and the rows hold them between any two terminals. ``tests/test_kit_limits.py`` reads both from the kit's copy of that document and fails when either differs from the locked rows.

Extraction stand-in
-------------------

Until the layout exists, the pump bench is also run on a stand-in for its extraction. ``make standin`` (``benches/standin.py``) takes the pump bench as ``make benches`` netlists it and writes a deck in which:

- every device of several fingers is one device per finger, as Magic extracts it (``benches/split_fingers.py``);
- every net between the parts carries its wiring budget of ``[cp_doubler.wiring_ff]`` in ``sizing.toml`` as a capacitor to VSS inside ``cp_doubler``;
- B1 and B2 carry the bottom-plate parasitic and N1 and N2 the top-plate parasitic, each to VSS, as a share of the flying capacitor's capacitance at the corner (the measured shares of ``design/doubler/plate_parasitics.toml``, 0.980% and 0.162%, or with ``make standin PLATES=limits`` the rows' 2% and 1.5%);
- every part carries its own drawn capacitance, scaled as in the sizing's runs (see Drawn parts in Doubler sizing), with none on the capacitors, whose plate fringe is part of C.

It runs the deck at the five corners of the specification, one ngspice thread each and as many at once as ``JOBS``, prints VOUT, ripple, efficiency and the turn-off lead, and writes them to ``build/standin/measured/figures.toml``. ``--leave-out`` drops one kind of capacitor or the split, for a study of what each costs. The capacitors never enter a schematic, a layout or a signoff run. The stand-in refuses a budget net that the block lacks and a net between the parts that has no budget, each by name.

.. list-table:: Stand-in of the pump bench at 100 uA (``make standin`` on the revision that mended the stress rows)
   :header-rows: 1

   * - Corner
     - VOUT minimum (V)
     - VOUT mean (V)
     - Ripple (mV)
     - Efficiency (%)
     - Turn-off lead (ns)
   * - tt
     - 2.162
     - 2.196
     - 51.8
     - 70.53
     - 3.83
   * - ss_hot
     - 2.074
     - 2.113
     - 67.1
     - 68.50
     - 5.40
   * - ss_cold
     - 2.124
     - 2.163
     - 58.7
     - 70.22
     - 3.77
   * - ff_hot
     - 2.173
     - 2.203
     - 47.0
     - 69.03
     - 4.21
   * - ff_cold
     - 2.205
     - 2.236
     - 45.8
     - 71.22
     - 2.93

The efficiency row is missed at every corner, by 3.50 points at ss_hot (see Efficiency study). On the revision before the stress mends the stand-in read 70.82, 68.83, 70.48, 69.19 and 71.52% in the order of the table, with leads of 3.47, 4.87, 3.45, 3.79 and 2.63 ns. A form of the mends with 1 um channels in the delay lines' first cells stopped at ff -40 C at its initial time point with "timestep too small" at the clock's input inverter ``clkb``, and went through in scratch copies with either the dead-time cells' or the wells' capacitors taken out, which points at the search for the operating point rather than at the block.

``make compare`` holds the sizing's prediction with the measured plates to the stand-in at tt and ss_hot (droop within 10%, ripple within 25%, efficiency within 1.5 points), beside its comparison of the prediction as the schematic has the block with the schematic.

Layout
------

The parts are drawn by ``design/doubler/layout.py`` (``make layout``, part of ``make``) from ``sizing.toml`` and the library alone, each as a cell with the name and ports of its sub-schematic, into ``build/gds/``. ``signoff/doubler.toml`` lists each drawn part as a cell with the netlist that xschem writes for its sub-schematic, so DRC, LVS and extraction judge it on its own before the block is assembled. The rows stay on ``cp_doubler``, which has no layout yet, so its benches still run the schematic. So far the pump core and the well bias are drawn.

.. list-table::
   :header-rows: 1

   * - Part
     - Size (um)
     - Area (um2)
     - DRC, LVS and extraction
   * - ``pump_core``
     - 292.16 x 243.80
     - 71229
     - clean, 16 devices and 11 ports match, 463.2 fF of wiring
   * - ``well_bias``
     - 21.68 x 19.72
     - 427.5
     - clean, 3 devices and 5 ports match, 24.4 fF of wiring

The figures are from ``signoff run signoff/doubler.toml`` on 4788bfe, and ``make rings`` passes all four devices of the pump core and both of the well bias on that revision.

Pump core
~~~~~~~~~

.. image:: images/pump_core.png
   :width: 100%

C1 and C2 are mirror images either side of a central spine 57.4 um wide, so both phases see the same wiring. Their top plates, the pump nodes N1 and N2, are on TopMetal1, and their bottom plates B1 and B2 on the Metal5 sheets under the arrays. B1 and B2 are brought out on each sheet's inner margin, facing the spine, beside the room of that plate's driver. CO sits above the spine with its bottom plate on VSS, so its bottom-plate parasitic costs nothing.

.. image:: images/pump_core_spine.png
   :width: 100%

The switches sit in the spine, never under an array, so no via stack reaches through a bottom-plate sheet. Each phase has its output switch above its charge switch against the centre line, and phase 2 is the mirror image of phase 1. A pump node's TopMetal1 strap joins its array's top plate to both drains, and each charge switch's gate crosses the centre line on Metal3 to a stack under the other node's strap. The two crossings are 3 um apart in height, so the phases differ by that much. VOUT rises from each output switch's source on a TopMetal1 strap straight into CO's top plate.

Each switch is drawn by ``switch`` with one gate pad (see the primitives' guide) and sits in its own body ring and guard ring. A Metal3 rail under the charge switches joins their sources and their n-well guard rings to VDD. Two Metal4 trunks along the spine's edges take the charge switches' body rings and the output switches' guard rings to VSS, and each trunk rises into CO's Metal5 sheet. The output switches' body rings are labelled W1 and W2, the nets of their wells.

The spine leaves room at its foot for the parts that are drawn later. Each room holds the devices of its part drawn alone in their rings, as their test cells are, so the compact rows of a later part will need less.

.. list-table::
   :header-rows: 1

   * - Room
     - Size (um)
     - Where
   * - ``bottom_driver_1`` and ``_2``
     - 13.0 x 60.9
     - against each flying array's inner edge, beside its B pin
   * - ``plate_share``
     - 27.4 x 60.9
     - between the two drivers
   * - ``well_bias_1`` and ``_2``
     - 21.7 x 19.7
     - above the drivers, either side of the centre line

``make pins`` prints the capacitance on each pin of the pump core's last extraction. Every capacitor on a pin counts, to ground or to another net. ``make pins-check``, a step of ``make test`` after ``make signoff``, holds each pin to the stand-in's capacitors of the part on it, which are scaled from the test cells (see Extraction stand-in). The coupling between the two plates of one capacitor (N1 to B1, N2 to B2, VOUT to VSS) moves with the capacitor and is no parasitic, so it is left out of both figures and shown apart. The wiring budgets of ``sizing.toml`` are for the wire between parts, and wait for the whole block.

.. list-table:: Pins of the pump core, signoff run signoff/doubler.toml on 4788bfe
   :header-rows: 1

   * - Pin
     - Extracted (fF)
     - Own plates (fF)
     - Stand-in (fF)
     - Largest couplings (fF)
   * - B1, B2
     - 111.6
     - 19.6
     - 194.7
     - VSS 111.6
   * - N1
     - 66.2
     - 19.6
     - 69.9
     - VSS 31.5, VDD 17.1, N2 9.6, VOUT 5.0
   * - N2
     - 66.1
     - 19.6
     - 69.9
     - VSS 31.4, VDD 17.0, N1 9.6, VOUT 5.0
   * - G1, G2
     - 9.2
     - 0
     - 8.2
     - W 4.0, VOUT 2.9, N 1.9
   * - VOUT
     - 18.1
     - 40.4
     - 12.2
     - N1 5.0, N2 5.0, G1 2.9, G2 2.9

B1 and B2 carry 111.6 fF to the substrate, 0.56% of the array, against the 0.98% that the stand-in takes for the measured share with its buses. G1, G2 and VOUT read over the stand-in and stand in ``signoff/pending`` with their figures. Each gate's extra 1.06 fF is its Metal2 pad and its Metal3 way out over the rings, about 0.10 uW or 0.02 points at tt by the hand estimate that the check prints (the excess times VOUT squared at 20 MHz). VOUT's extra 5.9 fF is mostly the coupling of its TopMetal1 straps to the pump nodes' straps beside them, and VOUT is a DC node, so it costs no switching power.

The kit's own KLayout LVS (``run_lvs.py`` with ``--combine_devices``, outside signoff) reported "netlists do not match" for both parts, and for the test cell ``test_switch_hv_nmos`` too, which signoff's LVS matches. That run was not taken further.

Well bias
~~~~~~~~~

.. image:: images/well_bias.png
   :width: 60%

The pump-side switch ``MWA`` and the VOUT-side switch ``MWB`` sit side by side, each in its own rings, with their guard rings joined on Metal1 and labelled VSS. A Metal3 rail above them takes both drains and both body rings, the well W, and a stack at its end reaches the top plate of ``CW``, which sits above the rail with its bottom plate on VDD. Below the switches a Metal4 rail joins ``MWA``'s gate and ``MWB``'s source (VOUT), and under it a Metal3 rail joins ``MWA``'s source and ``MWB``'s gate (N).

The pictures are drawn by ``design/doubler/pictures.py`` (``make pictures``) from the GDS of revision 4788bfe, and each PNG names its generator and revision in its text chunks. The script refuses to draw while the layout's sources differ from the committed revision.

CPU budget
----------

CI must end within 60 minutes on two cores, and the project plans 55. ``make budget`` (``benches/cpu_budget.py``) prints the CPU time of one run of each bench at ss 125 C, one thread, on the schematic and on a stand-in for the extraction. The stand-in is the schematic netlist with every multi-finger device written as that many devices of one finger, as Magic extracts them (``benches/split_fingers.py``), which doubles the devices.

The counts are the least that the rows need. At VDD 1.2 V the pump settles within 0.1 mV in 9 periods from the precharge at every corner tried (tt, ss 125 C, ss -40 C, ff -40 C), so 8 settling periods and windows of 6 hold the drift row with room. At VDD 1.08 V and ss -40 C it settles with a time constant of about 5.5 periods from a precharge 0.26 V high, so window B there still reads about 8 mV high, which only the stretch row ``vout_low_supply`` sees. The start from 0 V runs 36 periods, at least 25 after the slowest t90 (0.50 us, 10 periods, at ss -40 C and VDD 1.08 V), and the precharged part 25, which leaves its mean within about 2 mV of the settled VOUT at that corner. The stress bench settles at no load within about 8 periods of its start, and its figures are the same to the printed digit with 44 periods as with 60.

.. list-table:: CPU seconds of one run at ss 125 C (``make budget`` on this revision, one core to each run, the stress bench before its counts were cut from 60 to 44 periods)
   :header-rows: 1

   * - Bench
     - Periods
     - Schematic
     - Fingers split
     - Budget on the extraction
   * - pump
     - 20
     - 14.6
     - 27.2
     - 30
   * - startup
     - 61
     - 32.7
     - 55.5
     - 60
   * - levelshift
     - 6
     - 11.5
     - 19.9
     - 25
   * - loadstep
     - 26
     - 20.1
     - 39.9
     - 45
   * - stress
     - 44
     - 59.7 for 60 periods
     - 90.4 for 60 periods
     - 75
   * - latch_pump (not built yet)
     -
     -
     -
     - 30

The planned doubler run on the extraction is then 45 pump runs (5 corners, 30 mismatch samples, 5 at VDD 1.08 V, 5 at 20 uA) of 30 s, 10 startup runs of 60 s, 5 level shifter runs of 25 s, 5 load step runs of 45 s, 10 stress runs of 75 s, 5 rival runs of 30 s, and the faults' 15 pump runs of 30 s with three extractions of about 3 minutes. That is 4,190 CPU-seconds, or 35 minutes on two cores. The build, pytest (6 min on two cores in the CI run of the previous revision), the primitives' run and the block's DRC, LVS and extraction are planned at 15 minutes beside it, so the whole run keeps to 55 minutes only if each bench stays within its budget.

Figures
-------

The table gives the figures on the schematic from ``signoff run signoff/doubler.toml`` on the revision that mended the stress rows, beside the sizing's prediction as the schematic has the block, without plate parasitics or the parts' drawn capacitance.

.. include:: doubler_figures.rst

Sizes
-----

The sizes come from ``design/doubler/sizing.toml``, which the sizing script writes (see Doubler sizing). The schematics in ``design/doubler/xschem/`` read them through ``tcleval()`` attributes when they are netlisted, from a Tcl file that ``make netlists`` writes from ``sizing.toml``. A changed width, length or finger count therefore reaches the netlist without redrawing. A changed count of delay cells, chain stages or capacitor units needs ``make schematics``, which draws the schematics again from ``sizing.toml``. ``make netlists`` then writes ``build/netlists/cp_doubler.spice`` and ``cp_latch_doubler.spice`` with xschem and holds each to ``sizing.toml``, device for device, and to the port list. The sizing writes the tables below together with ``sizing.toml``.

.. include:: doubler_sizes.rst
