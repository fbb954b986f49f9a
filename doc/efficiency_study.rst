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

Charge reuse of the bottom plates, attempt 3, joins B1 and B2 while both drivers are released, so each plate and the pump node it carries move halfway on the other's charge. It reaches the bottom plates (10.1 uW), the pump nodes' device capacitance (12.8 uW), the top plates (1.7 uW) and the part of the chains' loss that charges their output stages' drains, and returns about half of them, some 12 to 14 uW or about 3 points at ss_hot. That leaves the row about a point short at ss_hot on the stand-in, and the plan's 2 points of margin need the next-largest losses as well: the clock driver's long-channel cells with their crowbar current (13.8 uW) and the level shifters (19.3 uW with the output gates). The conduction loss, 25.4 uW, is set by the droop that the VOUT row allows.
