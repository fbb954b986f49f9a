Efficiency study
================

The efficiency row asks for 72% at 100 uA at every corner, on the extracted netlist. At ss_hot the doubler delivers about 2.09 V, or 209 uW, so at 72% it may draw 290 uW. An ideal doubler already draws 2 VDD I = 240 uW, which leaves about 50 uW for every other loss together. The study records each attempt to stay inside that budget, with its figures at tt and ss_hot. The plate parasitics of the flying capacitors cannot be simulated until the layout is extracted, so each attempt gives the schematic's figure from signoff beside the sizing script's prediction with the plate parasitics at the limits of the primitives' rows (2.0% of C for the bottom plate, 1.5% for the top).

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

The sizing script then took in the wiring budget and ran its drive side on the real pump core (see Wiring budget and Models in Doubler sizing). Its conduction time grew from 16.0 to 20.4 ns at tt and from 12.4 to 18.5 ns at ss_hot, so its ripple fell and smaller capacitors met the ripple target. It now picks a 15 um output switch, 70 um charge switches, a 15/30 um driver, flying capacitors of 2 x 2 units of 50 um and an output capacitor of 2 x 2 units of 55 um, with three delay cells and no sense cells. The chains' loss now leaves out the charge that the plates push through the flying capacitors, which the conduction row already counts.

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

After the first resizing, the prediction with the plates at their limits rose by 0.7 and 0.5 points, because the smaller flying capacitors carry less plate loss, while the schematic, which has no plate parasitics, lost 1.5 and 1.2 points to the larger droop. The least schematic figure is now 76.52% at ff_hot. The losses are in the tables of Doubler sizing.

The next attempt is the second of the plan: bottom-plate recycling in the dead time, which moves each bottom plate half its swing on the other plate's charge and saves about half of the bottom-plate loss, some 9 uW or 2 points at ss_hot.
