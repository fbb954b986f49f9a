Efficiency study
================

The efficiency row asks for 72% at 100 uA at every corner, on the extracted netlist. At ss_hot the doubler delivers about 2.09 V, or 209 uW, so at 72% it may draw 290 uW. An ideal doubler already draws 2 VDD I = 240 uW, which leaves about 50 uW for every other loss together. The study records each attempt to stay inside that budget, with its figures at tt and ss_hot. The plate parasitics of the flying capacitors cannot be simulated on the schematic, so attempt 1 gives the schematic's figure from signoff beside the sizing script's prediction with the plate parasitics at the limits of the primitives' rows (2.0% of C for the bottom plate, 1.5% for the top). From attempt 2 on, each attempt also gives the pump bench on the extraction stand-in at every corner (see Extraction stand-in in the doubler's guide), which the layout's extraction must not fall below.

Attempt 1: output switch from the sweep, and a level shifter that does not fight its load
-----------------------------------------------------------------------------------------

The output switch is the 10 um, ten-finger switch that the sweep of the sizing script picks (see Doubler sizing). It gives the highest efficiency at the worse of tt and ss_hot, because a wider switch lowers the conduction loss by less than it adds in gate charge and drain capacitance on the pump node.

In the feasibility deck the level shifters draw 36.3 uW from VOUT at tt, of which the two output gates' own charge is 16.1 uW. The rest flows while the cross-coupled loads fight the input devices. Here each level shifter is a small cross-coupled pair (inputs 2/0.6 um, loads 0.5/0.5 um) that drives only an sg13_hv inverter on VOUT (0.3/0.6 um NMOS, 0.5/0.5 um PMOS), and the inverter drives the output gate. The pair's fight then charges no large gate, and the inverter's own crowbar current is short because its input edge is fast. The level shifter meets the delays of the level shifter rows at every corner at VDD 1.08 V but one: its turn-off delay is 2.85 ns at ss_hot against 2.8 ns (``signoff sim signoff/doubler.toml levelshift --schematic``).

.. list-table:: Efficiency (%)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - schematic, ``signoff run signoff/doubler.toml``
     - 80.71
     - 77.92
   * - sizing, without plate parasitics
     - 79.37
     - 77.66
   * - sizing, with plate parasitics at their limits
     - 70.14
     - 69.32

.. list-table:: Losses of the sizing with plate parasitics at their limits (uW, as power drawn at the input)
   :header-rows: 1

   * - Loss
     - tt
     - ss_hot
   * - conduction, (2 VDD less VOUT) I
     - 25.24
     - 31.30
   * - bottom plates
     - 19.10
     - 17.20
   * - top plates
     - 14.32
     - 12.90
   * - pump node devices
     - 8.79
     - 8.52
   * - output gates
     - 4.32
     - 4.09
   * - level shifters, the rest
     - 5.25
     - 5.04
   * - bottom-plate drivers
     - 7.81
     - 6.85
   * - clock driver
     - 6.61
     - 6.47

The gate drivers' power is measured as in the feasibility deck, as the current that both level shifters draw from VOUT, held by a source, in the sizing script's runs of the whole drive side. Taken as power from VOUT it is 8.6 uW at tt, of which the two output gates' charge is 3.9 uW and the rest 4.7 uW, against 16.1 and 20.2 uW in the feasibility deck. The table above counts the same currents at the input, at 2 VDD, because the pump draws twice its output current from VDD.

The charge switches are 80 um wide. Their gates sit on the opposite pump node, at about VOUT rather than 2 VDD, which at ss_hot more than triples their resistance. The sizing biases them so, and widens them, at the cost of 8.8 uW of device charge on the pump nodes.

On the schematic, which holds no plate parasitics, the row is met at every corner (least 77.92% at ss_hot). With the plate parasitics at their limits the sizing predicts 70.14% at tt and 69.32% at ss_hot, so the row is missed at both, by 1.9 and 2.7 points, unless the plates come out under their limits. The primitives' own run measures 0.65% and 0.11% at ss_hot on the array test cell, well under them, which would return about 24 of the 30 uW of plate loss there.

Changes since attempt 1
-----------------------

Two changes of the block moved these figures before the second attempt. They are not attempts of the study, and its count stays at one.

The start-up pull-down of each level shifter (see Start-up in the doubler's guide) cost 0.11 points at tt and 0.05 points at ss_hot on the schematic (80.60% and 77.87%).

The sizing script then took in the wiring budget and ran its drive side on the real pump core (see Wiring budget and Models in Doubler sizing). Its conduction time grew from 16.0 to 20.4 ns at tt and from 12.4 to 18.5 ns at ss_hot, so its ripple fell and smaller capacitors met the ripple target. It then picked a 15 um output switch, 70 um charge switches, a 15/30 um driver, flying capacitors of 2 x 2 units of 50 um and an output capacitor of 2 x 2 units of 55 um, with three delay cells and no sense cells. The chains' loss then left out the charge that the plates push through the flying capacitors, a form that attempt 2 replaced.

.. list-table:: Efficiency after the resizing (%)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - schematic, ``signoff run signoff/doubler.toml``
     - 79.07
     - 76.70
   * - sizing, without plate parasitics
     - 79.34
     - 77.48
   * - sizing, with plate parasitics at their limits
     - 70.84
     - 69.86

The stress bench then moved the drive side again (see Stress in the doubler's guide): buffers after the weak cells that drove NOR inputs, a shorter first cell in each delay line and dead-time loop, and four delay cells. On that revision the schematic gives 79.14% at tt and 77.18% at ss_hot, and the sizing 78.68% and 77.45% without plates, 70.31% and 69.84% with them at their limits. The output capacitor is 2 x 2 units of 55 um.

After the first resizing, the prediction with the plates at their limits rose by 0.7 and 0.5 points, because the smaller flying capacitors carry less plate loss, while the schematic, which has no plate parasitics, lost 1.5 and 1.2 points to the larger droop. The least schematic figure was then 76.52% at ff_hot. The losses are in the tables of Doubler sizing.

The next attempt is the second of the plan: sizes chosen with the plate parasitics as the array measures them, held to the extraction stand-in.

Attempt 2: sizes with the measured plates, held to the stand-in
---------------------------------------------------------------

The stand-in of the revision that added the load step and stress benches read 71.79% at ss_hot with split fingers and the plates at the measured values times 1.5, without each part's drawn capacitance. The sizing had picked its capacitors with the plates at the rows' limits, three times what the array measures. In this attempt the sizing picks every size with the measured plates times 1.5 (0.980% and 0.162% of C), and its runs split every device into its fingers and hold each part's drawn capacitance, so it sees the device count and capacitance that the stand-in has. Its chains' loss becomes the drive side's charge beyond what the charge switches pass on (see Losses in Doubler sizing), which closed a gap of about 12 uW at tt against the stand-in. The units of the three arrays may take 0.05 mm2.

It picks a 20 um output switch, 70 um charge switches, a 10/20 um bottom-plate driver, flying capacitors of 2 x 2 units of 57.5 um and an output capacitor of 2 x 3 units of 47.5 um, with three delay cells and no sense cells. The arrays' units take 0.0400 mm2 (13,225 um2 for each flying capacitor and 13,538 um2 for CO).

.. list-table:: Efficiency (%) of attempt 2. Stand-in: ``make standin`` and ``make standin PLATES=limits``; sizing: ``make sizing``; schematic: ``signoff run signoff/doubler.toml``; each on the revision that added this attempt
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - stand-in, measured plates
     - 69.98
     - 67.93
     - 70.01
     - 68.14
     - 70.69
   * - sizing, measured plates
     - 69.98
     - 69.08
     -
     -
     -
   * - stand-in, plates at the rows' limits
     - 64.43
     - 62.95
     - 64.48
     - 62.40
     - 64.66
   * - sizing, plates at the rows' limits
     - 63.98
     - 63.61
     -
     -
     -
   * - schematic
     - 80.41
     - 78.96
     - 80.40
     - 78.80
     - 80.95

.. list-table:: VOUT and ripple of attempt 2 on the stand-in (``make standin``, ``make standin PLATES=limits``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - VOUT minimum, measured plates (V)
     - 2.163
     - 2.077
     - 2.122
     - 2.176
     - 2.206
   * - ripple, measured plates (mV)
     - 54.3
     - 68.7
     - 61.6
     - 49.1
     - 48.4
   * - VOUT minimum, plates at the limits (V)
     - 2.147
     - 2.056
     - 2.093
     - 2.161
     - 2.191
   * - ripple, plates at the limits (mV)
     - 54.5
     - 69.1
     - 61.7
     - 49.1
     - 48.3

VOUT and ripple meet their rows at every corner on the stand-in. The efficiency row is missed at every corner, by 4.07 points at ss_hot, its worst. The sizing's prediction with the measured plates is exact at tt and 1.15 points high at ss_hot, inside the 1.5 points that ``make compare`` allows. The schematic's figures are 10.3 to 11.0 points higher than the stand-in's. Of that, each part's own drawn capacitance costs about 5 points and the split fingers about 1: in scratch runs of ``benches/standin.py`` on the sizes of the previous revision, with well budgets added, the stand-in read 70.07% at tt and 67.41% at ss_hot, 74.70% and 72.92% without the parts' capacitance, and 70.96% and 68.42% without the split. The plates and wiring budgets cost the rest.

.. list-table:: Losses of attempt 2 at ss_hot, the worst corner, as the sizing counts them with the measured plates (uW, as power drawn at the input, largest first)
   :header-rows: 1

   * - Loss
     - uW
   * - conduction, (2 VDD less VOUT) I
     - 25.35
   * - clock driver
     - 13.77
   * - bottom-plate drivers
     - 13.06
   * - pump node devices
     - 12.78
   * - bottom plates
     - 10.10
   * - level shifters, the rest
     - 9.77
   * - output gates
     - 9.55
   * - top plates
     - 1.67
   * - all
     - 96.05

At ss_hot the block delivers 214.6 uW in the sizing's count and may draw 298 uW at 72%, so the losses beside the conduction loss must come to about 58 uW. They are 70.7 uW, and the stand-in adds about 4 uW more. Larger capacitors do not close the gap. The stand-in was run on the sizes next to the pick, each with the rest of the pick kept:

.. list-table:: Least efficiency over the five corners on the stand-in, for sizes next to the pick (scratch copies of ``sizing.toml``, ``make standin``; ss_hot is the worst corner of each)
   :header-rows: 1

   * - Sizes
     - Least efficiency (%)
   * - the pick: 70 um charge switches, units of 57.5 um
     - 67.93
   * - 50 um charge switches
     - 67.93
   * - 60 um charge switches
     - 68.00
   * - 80 um charge switches
     - 67.80
   * - units of 52.5 um
     - 67.76
   * - units of 62.5 um
     - 67.90

The 60 um charge switch reads 0.07 points more than the pick, which is below what the sizing's model resolves (it is 1.15 points high at ss_hot), so the pick stands. The neighbourhood is flat to within 0.24 points, and no choice of sizes alone reaches the row.

Attempt 2 then estimated that charge reuse of the bottom plates, attempt 3, would return about half of the bottom plates' loss (10.1 uW), the pump nodes' device capacitance (12.8 uW), the top plates (1.7 uW) and the chains' output drains, some 12 to 14 uW or about 3 points at ss_hot, and that the row would still be about a point short at ss_hot on the stand-in.

Attempt 3: charge reuse of the bottom plates
--------------------------------------------

Before a plate falls and the other rises, both bottom-plate drivers let their plates go and a switch joins B1 and B2, so each plate, and the pump node on its capacitor, moves towards half VDD on the other's charge; then the drivers take each plate the rest of the way (see Plate sharing in Doubler sizing, and Phases in the doubler's guide). Each driver's output stage is driven apart, its PMOS from its own phase's enable through two stages and its NMOS from the other phase's enable through three. The sharing switch is two sg13_lv NMOS in series between the plates, one gated by the NOR of both delayed phases, the other by the NOR of both pull-downs' gates. ``make sizing`` sweeps the switch from 2 x 2 to 2 x 16 um and picks 2 x 8 um; the rising plate reaches 46.9% of VDD at tt and 48.1% at ss_hot on the other's charge. The sweep of the other sizes with the sharing in place kept the 20 um output switch, the 10/20 um driver and flying capacitors of 2 x 2 units of 57.5 um, widened the charge switches from 70 to 80 um, and changed the output capacitor to 2 x 2 units of 60 um. The arrays' units take 0.0408 mm2.

The first form of the sharing, a transmission gate driven by a chain of logic that gated each driver's enable by the sharing and waited for every output device, cost about as much as it saved. The drive-side run at ss_hot, each part on its own supply, read 0.55 pC per period in that logic (about 13 uW), against 0.71 pC that the sharing saved in the same deck, switch closed against switch held open. The form kept has six small gates beside the delay lines, and the drive side with it (a 2 x 4 um switch in that scratch run) draws 0.16 pC per period less than that of attempt 2 at ss_hot in the same run with the plates on B and N (1.43 against 1.60 pC beyond the charge that the charge switches pass on).

.. list-table:: Efficiency (%) of attempt 3. Stand-in: ``make standin`` and ``make standin PLATES=limits``; sizing: ``make sizing``; schematic: ``signoff run signoff/doubler.toml``; each on the revision that added this attempt; attempt 2 from the table above
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - stand-in, measured plates
     - 70.82
     - 68.83
     - 70.48
     - 69.19
     - 71.52
   * - the same, attempt 2
     - 69.98
     - 67.93
     - 70.01
     - 68.14
     - 70.69
   * - sizing, measured plates
     - 71.16
     - 70.07
     -
     -
     -
   * - stand-in, plates at the rows' limits
     - 67.13
     - 65.57
     - 66.68
     - 65.60
     - 67.38
   * - the same, attempt 2
     - 64.43
     - 62.95
     - 64.48
     - 62.40
     - 64.66
   * - sizing, plates at the rows' limits
     - 67.53
     - 66.83
     -
     -
     -
   * - schematic
     - 80.57
     - 79.28
     - 80.46
     - 79.07
     - 80.99
   * - the same, attempt 2
     - 80.41
     - 78.96
     - 80.40
     - 78.80
     - 80.95

.. list-table:: VOUT and ripple of attempt 3 (the same runs)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - stand-in, VOUT minimum, measured plates (V)
     - 2.165
     - 2.080
     - 2.127
     - 2.176
     - 2.206
   * - stand-in, ripple, measured plates (mV)
     - 51.5
     - 65.7
     - 58.6
     - 46.5
     - 45.9
   * - stand-in, VOUT minimum, plates at the limits (V)
     - 2.149
     - 2.061
     - 2.102
     - 2.161
     - 2.192
   * - stand-in, ripple, plates at the limits (mV)
     - 51.5
     - 66.0
     - 58.5
     - 46.5
     - 45.8
   * - schematic, VOUT minimum (V)
     - 2.200
     - 2.150
     - 2.173
     - 2.210
     - 2.229
   * - schematic, ripple (mV)
     - 41.7
     - 45.1
     - 47.2
     - 36.8
     - 39.7

The sharing gains 0.47 to 1.05 points on the stand-in with the measured plates and 2.2 to 3.2 points with the plates at the rows' limits, where there is more to share. The row is still missed at every corner on the stand-in, by 3.17 points at ss_hot, its worst, and the plan's 74% by 5.17. The sizing's prediction with the measured plates is 0.34 points high at tt and 1.24 at ss_hot. On the schematic, which has no plate parasitics, the gain is 0.04 to 0.32 points.

.. list-table:: Losses at ss_hot, the worst corner, as the sizing counts them with the measured plates (uW, as power drawn at the input), before and after the sharing
   :header-rows: 1

   * - Loss
     - attempt 2
     - attempt 3
   * - conduction, (2 VDD less VOUT) I
     - 25.35
     - 24.62
   * - bottom-plate drivers, with the delay lines and the sharing switch and its gates
     - 13.06
     - 20.50
   * - clock driver
     - 13.77
     - 13.97
   * - level shifters, the rest
     - 9.77
     - 9.78
   * - output gates
     - 9.55
     - 9.56
   * - pump node devices
     - 12.78
     - 7.43
   * - bottom plates
     - 10.10
     - 5.25
   * - top plates
     - 1.67
     - 0.87
   * - all
     - 96.05
     - 91.98
   * - of which given back by the sharing
     - 
     - 12.53

The sharing gives back 12.5 uW of the plates' and pump nodes' loss at ss_hot in the sizing's count, as attempt 2 estimated, but the drive side that lets the plates go costs 7.4 uW more than the single chain of attempt 2: both chains of each driver, the enable wires U1 and U2 to both drivers and BD1 and BD2 back (their wiring budgets are 30 and 20 fF), and the sharing switch's gates. The net is 4.1 uW, about 1 point.

The charge switches conduct back into VDD while the plates share by at most 87 uA, and return at most 17.6 fC in one sharing. ``benches/reverse_current.py`` runs the pump bench with a 0 V source in series with each charge switch's VDD side and reads, over window B, the greatest current from the pump node into VDD while both gates of the sharing switch are above half VDD, and the charge that it returns in the worst sharing:

.. list-table:: Reverse current of the charge switches during the sharing (``make reverse`` and ``make reverse STANDIN=1`` on the revision that added this attempt; 12 sharings in window B)
   :header-rows: 1

   * - Run
     - MN1 (uA)
     - MN1 (fC)
     - MN2 (uA)
     - MN2 (fC)
   * - schematic, ss_hot
     - 57.4
     - 11.9
     - 61.1
     - 11.8
   * - schematic, ff_cold
     - 78.4
     - 12.9
     - 87.0
     - 10.7
   * - stand-in, ss_hot
     - 37.4
     - 16.4
     - 40.7
     - 16.0
   * - stand-in, ff_cold
     - 58.1
     - 17.2
     - 62.6
     - 17.6

Each charge switch passes about 2.6 pC a period at 100 uA, so the charge that flows back in a sharing is under 1% of it. In the schematic's run at ff_cold the peak of 18 of the 24 switch-and-sharing pairs comes within 0.1 ns of the switch closing; on the stand-in, 6 of 24.

Attempt 4: the clock driver's dead-time cells
---------------------------------------------

The clock driver is the next-largest loss at ss_hot after the conduction and the drive side. A run of the drive side at ss_hot with each gate of the clock driver on its own supply read 582 fC per period in all: 92 fC in each phase NOR, which drives D1 or D2 with its 40 fF budget, 43 fC in each gate phase's NOR, and 13 to 20 fC in each of the other 19 gates, the long-channel dead-time cells ``DT1B`` and ``DT2B`` 14.6 fC each. No gate has a crowbar current that stands out; the loss is the count of gates and their drawn capacitance. The one change with a saving of its own is the dead-time loop: its long-channel cell sets the gap in which the plates now share. With the loop's four cells made gate-sized, with 0.5 um channels in the first two, the clock driver drew 0.55 against 0.58 pC per period, but the sharing shrank from 1.57 to 0.84 ns at tt and 2.19 to 1.11 ns at ss_hot, the plates ended 0.25 V apart instead of 0.08 to 0.10 V, and the drive side drew 1.57 against 1.45 pC at tt (1.49 against 1.42 at ss_hot), 2.2 uW more at tt in all. With only two gate-sized cells in the loop the drive-side run at tt gave no sharing figures (the pull-down's take-over after a sharing was never found), and that form was not pursued. The change was not kept. These runs were scratch copies of ``design/doubler/sizing.py`` with 2 x 8 um sharing switches, three delay cells and the pick's other sizes.

The level shifters and output gates together cost 19.3 uW at ss_hot. Their gate charge is set by the output switch, which the sweep picks for the least total loss, and their contention was removed in attempt 1. No further change of them was made in this issue.

After the four attempts the least efficiency on the stand-in is 68.83% at ss_hot, 3.17 points under the row and 5.17 under the 74% the plan asks for before the layout. The row stays in ``signoff/pending`` with that figure.

Stress mends
------------

The stress rows took four changes of the drive side and the well bias (see Stress in the doubler's guide): a short pull-up and a PMOS capacitor on each dead-time cell, 0.75 um channels in the first cell of each delay line, and in each well bias a capacitor to VDD and a switch from the pump node of 8 um. They are not an attempt of this study, and each costs efficiency. The first cell's longer channels slow the line. Two cells would keep the lead as drawn but not on the schematic at the sizing corners, so the line keeps its three cells, and the sizing's least lead grew from 2.59 to 2.86 ns. Through the line the two edges of the phase also differ by 0.12 to 0.14 ns more than with the 0.5 um cell (a scratch run of the line alone at tt, ss 125 C and ff -40 C), which the sharing's window loses: the least sharing time fell from 1.15 to 0.97 ns and the rising plate's share at tt from 46.85 to 45.70%. The dead-time capacitor keeps the phases' gap at 0.7 ns or more, and the wider well switch adds its junction to each pump node.

.. list-table:: Efficiency before and after the stress mends (%)
   :header-rows: 1

   * - Run
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - schematic, before
     - 80.57
     - 79.28
     - 80.46
     - 79.07
     - 80.99
   * - schematic, after
     - 80.42
     - 78.99
     - 80.28
     - 78.83
     - 81.02
   * - stand-in, measured plates, before
     - 70.82
     - 68.83
     - 70.48
     - 69.19
     - 71.52
   * - stand-in, measured plates, after
     - 70.53
     - 68.50
     - 70.22
     - 69.03
     - 71.22
   * - sizing, measured plates, before and after
     - 71.16, 70.90
     - 70.07, 69.96
     -
     -
     -

The schematic's figures are from ``signoff run signoff/doubler.toml`` and the stand-in's from ``make standin``, before on the revision that added attempt 3 and after on the revision that mended the stress rows. In scratch runs of the pump bench on the schematic of the revision before, with one change at a time, the dead-time cell with its capacitor moved the efficiency by +0.02 points at tt and -0.08 at ss 125 C, a first line cell of 1 um by -0.17 and -0.22 and one of 0.75 um by +0.03 and -0.10 with the line's three cells kept, and the well's capacitor of 30 fF with a 12 um switch by -0.12 and -0.14.

The least efficiency on the stand-in is now 68.50% at ss_hot, 3.50 points under the row. The best figure of the study stays 68.83%, on the revision before the mends.
