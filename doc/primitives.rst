Primitives
==========

The primitives draw IHP SG13G2 devices with the kit's SG13_dev PCells and wire them in ``klayout.db``. Every generator takes sizes in micrometres, checks them against the kit's rules before it draws anything, and returns a ``klayout.db.Cell`` with its pins labelled on metal. The kit is found through ``PDK_ROOT``.

switch
------

``switch(kind, w, l, fingers)`` draws a wide MOS switch as the fingers of one PCell. The fingers' sources are strapped on Metal1 and Metal2 to a Metal2 bus below the device, and the drains to a Metal2 bus above it. Each gate finger is contacted at both ends, and the two gate strips are joined on Metal1 on both sides. A source or drain column over a finger under 0.43 um would be too small for M1.d (0.09 um2) at its 0.21 um width, so it is lengthened past the finger until it meets that area, and the gate strips move out with it. The device sits inside its body tap ring, which is of its own kind, and a guard ring of the opposite kind outside that.

.. code-block:: python

   from rampcell import switch

   cell = switch("hv_nmos", 60, 0.6, 10, name="charge_switch")
   cell.layout().write("charge_switch.gds")

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - D
     - Metal2
     - drain bus, above the device
   * - S
     - Metal2
     - source bus, below the device
   * - G
     - Metal1
     - gate strips and their side joins
   * - B
     - Metal1
     - body tap ring
   * - GR
     - Metal1
     - guard ring

.. list-table::
   :header-rows: 1

   * - Kind
     - PCell
     - Body tap ring (B)
     - Guard ring (GR)
   * - hv_nmos
     - nmosHV
     - ptap in the substrate
     - ntap in its own n-well ring
   * - lv_nmos
     - nmos
     - ptap in the substrate
     - ntap in its own n-well ring
   * - hv_pmos
     - pmosHV
     - ntap in the device's well
     - ptap around the well
   * - lv_pmos
     - pmos
     - ntap in the device's well
     - ptap around the well

In a block, an NMOS guard ring is tied to the positive supply and a PMOS guard ring to VSS. An hv device is covered by ThickGateOx over its gates and gate strips, and its length may not be shorter than its rated least length (0.6 um for hv_nmos and 0.5 um for hv_pmos, from the SG13G2 Process Specification, sections HV-NMOS and HV-PMOS), although the PCell accepts shorter gates.

The keyword arguments are ``layout`` (a layout to draw into, otherwise a new one), ``name`` (the cell's name), ``strap`` (the width of the source and drain buses, 1.0 um, at least 0.2 um by Mn.a), ``gap`` (the space from the device to the body ring and between the rings, 0.5 um, at least 0.3 um by TGO.b with the ring's pSD), ``ring_width`` (0.5 um, at least 0.3 um by Cnt.c), ``rings`` (True; with False the device is drawn with its pins D G S alone, for a cell that places its own ring around it, as the tap ring test cells do) and ``gate`` (``"both"``; with ``"source"`` the gate is contacted only at its end under the source bus and joined on the left side alone, so no gate metal runs beside a drain column or under the drain bus, as the inverter draws its devices). A switch of every kind drawn with all three at their least was clean in the kit's KLayout DRC deck, run on its own outside signoff.

The gate's Metal1 lies inside both rings, which are closed on Metal1, so a block cannot reach it on Metal1. With ``gate_pads`` set to ``"left"``, ``"right"`` or ``"both"``, the side bars named carry a 1 um Metal2 pad at their middle, on one Via1, and the pad is then the pin G. The side bars move out by 0.21 um (Mn.b) from the outer columns to make room for the pads, so a switch with pads is 0.06 um wider than one without. A gate contacted at its source end has a left bar only, so ``gate="source"`` takes ``"left"`` alone. The pump core and the well bias of the doubler draw their switches with one pad each.

A wrong input raises ``ValueError`` with the rule that it breaks, before any shape is drawn:

.. list-table::
   :header-rows: 1

   * - Input
     - Rule named in the error
   * - unknown kind
     - device kind
   * - fingers not a whole number of at least 1
     - fingers
   * - length or width off the 5 nm grid
     - grid
   * - length under the kit's least
     - ``nmos_minL``, ``pmosHV_minL`` and so on
   * - hv length under its rated least
     - SG13G2 Process Specification, section HV-NMOS or HV-PMOS
   * - width not divisible into the fingers
     - grid
   * - finger width under the kit's least
     - ``nmos_minW``, ``pmosHV_minW`` and so on
   * - finger under 0.30 um, not a multiple of 10 nm
     - SG13_dev PCell, which would draw it without contacts
   * - ``gate`` other than ``"both"`` or ``"source"``
     - gate

Without a kit, every generator stops with ``rampcell.KitError`` and a one-line message that says what is missing: ``PDK_ROOT`` unset, a ``PDK_ROOT`` that holds no ``ihp-sg13g2``, or a kit other than ``ihp-sg13g2`` asked for.

tap_ring
--------

``tap_ring(kind, box, width=0.5)`` draws a closed ring of ``ptap`` (substrate) or ``ntap`` (n-well) diffusion around a box given as (left, bottom, right, top) in micrometres. The ring is covered by Metal1 and contacted all round, and its Metal1 carries the pin B. A ptap ring is covered by pSD, and an ntap ring lies in an n-well ring that encloses it by NW.e. Pass ``cell`` to draw the ring into an existing cell, and ``pin`` to give its label another name, as ``switch`` does for GR.

cap_array
---------

``cap_array(rows, columns, unit_w, unit_l)`` draws an array of cap_cmim units from the kit's SG13_dev ``cmim`` PCell, with ``unit_w`` and ``unit_l`` in micrometres. The units are placed on a pitch of the unit plus twice the Metal5 enclosure of MIM.c, so their bottom plates abut, and one Metal5 sheet under the whole array ties them. One TopMetal1 sheet ties the top plates. It runs from the first unit's plate to the last and lies over Metal5 everywhere, so it sees no substrate.

.. code-block:: python

   from rampcell import cap_array

   cell = cap_array(2, 2, 50, 50, name="flying_cap")

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - PLUS
     - TopMetal1
     - top plates, labelled on the first unit's plate
   * - MINUS
     - Metal5
     - bottom plates, labelled on the sheet's lower margin

Fewer, larger units have less perimeter per farad and extract faster, so use the largest unit that fits. ``rampcell.cap_array.nominal_pf`` gives the array's capacitance from the kit's 1.5 fF/um2 and 40 aF/um of perimeter, without wiring. Note that a unit of more than about 5330 um2 is over the 8 pF that the kit's PCell lists as its largest value, although MIM.g allows 5625 um2 and the model has no such bound.

A wrong input raises ``ValueError`` with the rule that it breaks, before any shape is drawn:

.. list-table::
   :header-rows: 1

   * - Input
     - Rule named in the error
   * - rows or columns not a whole number of 1+
     - rows, columns
   * - unit side off the 5 nm grid
     - grid
   * - unit side under 2.40 um
     - TM1.a
   * - unit area over 5625 um2
     - MIM.g

The least side is set by TM1.a rather than the kit's 1.14 um (MIM.a). Below 2.40 um the PCell fits one TopVia1 per row, and its top plate is then 1.26 um wide, under the 1.64 um that TM1.a allows. The kit's KLayout DRC deck (``run_drc.py --no_density``, outside signoff) found a 1.14 um unit in violation of TM1.a, and found nothing in arrays of 1 x 1 units of 2.40 um, 2 x 3 of 2.40 x 7.30 um, 2 x 5 of 20 x 40 um, 1 x 2 of 100 x 56.25 um and 3 x 3 of 75 x 75 um.

route
-----

``rampcell.route`` places the metal that joins the primitives in a block. Every size is in micrometres, and every rule is read from the kit's tech file by name.

.. list-table::
   :header-rows: 1

   * - Function
     - Draws
   * - ``via_stack(cell, box, bottom, top)``
     - the box on every metal from ``bottom`` to ``top`` and the most cuts that fit between each pair, returned as ``{cut layer: count}``
   * - ``plan(box, bottom, top)``
     - nothing; the columns and rows of cuts that ``via_stack`` would draw
   * - ``wire(cell, metal, start, end, width)``
     - a wire from point to point, straight or with one corner (first along x, then along y), its ends square on the points
   * - ``strap(cell, metal, pins, width, at)``
     - a bar on the line ``at`` across a row of pin boxes, with each pin reached at its own width

The metals run from Metal1 to TopMetal2, and a stack may start and end on any two of them. Each cut is drawn at its exact size with the larger enclosure of each metal on every side (V1.c1 and Mn.c1 for Via1 to Via4, TV1.c and TV1.d, TV2.c and TV2.d), and at the array space of V1.b1 or Vn.b1 where the plain space would give more than 3 x 3 cuts. A wrong input is refused with the rule that it breaks, before any shape is drawn:

.. list-table::
   :header-rows: 1

   * - Input
     - Rule named in the error
   * - a metal that is not one of the seven
     - unknown metal
   * - a stack whose top is not above its bottom
     - a via stack must rise
   * - a wire, strap or stack box narrower than the metal's least width
     - M1.a, Mn.a, TM1.a or TM2.a
   * - a stack box too small for one cut with its enclosures
     - V1.a or Vn.a
   * - an edge or point off the 5 nm grid, or a width that does not centre on it
     - grid

Note that TopMetal1 and TopMetal2 are wider at their least (1.64 and 2.0 um) than their cuts need with enclosures (1.26 and 1.9 um), so a box too small for TopVia1 or TopVia2 is refused by TM1.a or TM2.a first. The test cell ``test_route`` holds a stack of every adjacent pair, and DRC holds the enclosures and spaces there.

inverter
--------

``inverter(n_width, p_width, length, n_fingers=1, p_fingers=1)`` draws a CMOS inverter of an lv NMOS and an lv PMOS, with the widths and the common length in micrometres. Each device is drawn by ``switch`` without its rings. The NMOS is placed at the bottom with its source bus run down to the VSS rail, and the PMOS is mirrored above it with its source bus run up to the VDD rail, so the two drain buses face each other and one Metal2 line joins them at their right ends. A Metal2 line on the left joins the two gates, each through a Via1 pad on the left bar of its gate. Each device is drawn with ``gate="source"``, contacted under its source bus only, so the input never runs beside the output. In the first drawing A and Y ran side by side on Metal2 across the row and the gate strips lay under the drain buses, and the delay cell's extraction held 2.45 fF from A to Y. Its Miller charge nearly doubled the load of the 0.15/2 um cell, which took 3.65 ns at ss 125 C after extraction against 2.22 ns on its schematic. Drawn as it is now, the same extraction holds 0.46 fF.

The NMOS lies in a ptap body ring on VSS, inside an ntap guard ring in its own n-well ring on VDD. The PMOS lies in an ntap body ring in its n-well on VDD, inside a ptap guard ring on VSS. Every ring is contacted on Metal1 all round, so A and Y cross the rings on Metal2. Poly never crosses a ring, because poly over a tap would form a device. Each source stub has Via1 cuts where it crosses its body ring. A Metal2 tie on the left runs from the VSS rail over the NMOS body ring up to the PMOS guard ring, and one on the right runs from the NMOS guard ring over the PMOS body ring up to the VDD rail, with a via on each ring of its own net.

.. code-block:: python

   from rampcell import inverter

   cell = inverter(0.15, 0.3, 2.0, name="delay_cell")
   cell.layout().write("delay_cell.gds")

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - A
     - Metal2
     - line between the two gate pads, left of the devices
   * - Y
     - Metal2
     - line between the right ends of the two drain buses
   * - VDD
     - Metal2
     - top rail, with the PMOS source, the PMOS body ring and the NMOS guard ring
   * - VSS
     - Metal2
     - bottom rail, with the NMOS source, the NMOS body ring and the PMOS guard ring

The keyword arguments are ``layout`` (a layout to draw into, otherwise a new one), ``name`` (the cell's name) and ``rings`` (True). The source and drain buses are 0.3 um wide. The rings are 0.5 um wide, with the 0.5 um gap that ``switch`` leaves by default between a device and its body ring and between the rings.

Every gate is drawn to one row, 15.89 um from the bottom of the VSS rail to the top of the VDD rail (``rampcell.inverter.HEIGHT``). A finger of up to 2.0 um (``MAX_FINGER``) fits at any length and number of fingers, and only the cell's width changes. The rails are 0.5 um of Metal2 over the outer sides of the guard rings. ``rampcell.inverter.row()`` gives the heights in nm, and the table gives them in um.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Contents
   * - 0
     - 0.50
     - VSS rail over the lower side of the NMOS guard ring
   * - 1.27
     - 1.77
     - lower side of the NMOS body ring
   * - 2.27
     - 5.29
     - NMOS, its source bus at the bottom
   * - 5.79
     - 6.29
     - upper side of the NMOS body ring
   * - 7.06
     - 7.56
     - upper side of the NMOS guard ring
   * - 8.33
     - 8.83
     - lower side of the PMOS guard ring
   * - 9.36
     - 14.86
     - n-well of the PMOS and their body ring
   * - 9.60
     - 10.10
     - lower side of the PMOS body ring
   * - 10.60
     - 13.62
     - PMOS, mirrored, its source bus at the top
   * - 14.12
     - 14.62
     - upper side of the PMOS body ring
   * - 15.39
     - 15.89
     - VDD rail over the upper side of the PMOS guard ring

With ``rings=False`` you get the row form, which holds the bare devices, their wiring, the rails, the PMOS n-well and the pins, and no ring, tie or via to a ring. The cell runs from x = 0 to its width, with 0.15 um from its outermost metal to each side. Gates placed side by side at their widths therefore abut, and their rails and n-wells join. Draw the rings round every NMOS and every PMOS of the row with ``rampcell.inverter.ring_row(cell, left, right, row())``, where ``left`` and ``right`` are the inner edges of the body rings in nm, 0.5 um outside the row's outermost metal. It also draws the rails across the rings and ties the rings to them at the ends of the row, as in the ringed gate. A row of five abutted gates drawn this way (three inverters and two NOR gates, from 0.15/0.3 um at 2 um to 4.5/8 um in 3 and 4 fingers at 0.5 um) was clean in the kit's KLayout DRC deck, run outside signoff with the commands that signoff uses, and passed the ring check with VDD and VSS labelled on its rails. So were nine ringed gates at the edges of the refusals below, among them 0.15/0.15 um and 0.3/0.3 um inverters at 0.13 and 0.19 um and 2.0 um fingers.

A wrong input raises ``ValueError`` with the rule that it breaks, before any shape is drawn. Each device is first checked by ``switch``'s own check, so every refusal of ``switch`` applies, such as ``nmos_minW``, ``pmos_minL``, grid and fingers.

.. list-table::
   :header-rows: 1

   * - Input
     - Rule named in the error
   * - any size that ``switch`` refuses for lv_nmos or lv_pmos
     - as for ``switch``
   * - a finger over 2.0 um
     - row height

The source and drain columns over a finger under 0.43 um are lengthened by ``switch`` itself, so a gate of any finger width that ``switch`` accepts fits the row at any length.

The test cell ``test_inverter`` is the long-channel delay cell of the bottom-plate driver. ``cells/draw_cells.py`` takes its sizes from ``DL1_02_N`` and ``DL1_02_P`` in the ``[[cp_doubler.device]]`` entries of ``design/doubler/sizing.toml`` (lv_nmos 0.15/2 um and lv_pmos 0.4/2 um, one finger each). A missing or unreadable sizing, a missing device or a missing size stops the drawing with one error line that names it. ``cells/test_inverter.spice`` holds the same sizes under the same device names, and ``tests/test_inverter.py`` holds the two files together. The cell is 8.69 x 16.16 um. In ``signoff run signoff/primitives.toml`` on 45896d3 it is clean in DRC, and matches its schematic in LVS with 2 devices and 4 ports. ``make rings`` passes both devices, and the extraction holds 10.8 fF of wiring capacitance, 5.3 fF of it between the rails.

nor2
----

``nor2(n_width, p_width, length, n_fingers=1, p_fingers=1)`` draws a two-input NOR in the inverter's row. The NMOS of A and of B lie side by side at the bottom, in parallel between Y and VSS. Above them the PMOS of A lies between VDD and the inner node X, and the PMOS of B between X and Y. Both NMOS are drawn with ``n_width`` and ``n_fingers``, and both PMOS with ``p_width`` and ``p_fingers``.

The A gates are joined on Metal2 from pads on their left bars, and the B gates from pads on their right bars. The drain buses of the two NMOS are joined by a Metal2 strip at their own height, and a Metal2 line runs from it up to the drain bus of the B PMOS, which is mirrored like the other. X runs on Metal2 between the two PMOS, from the drain bus of the A PMOS at the bottom to the source bus of the B PMOS at the top. Both NMOS share one pair of rings and both PMOS another, drawn and tied by ``ring_row`` as for the inverter.

.. code-block:: python

   from rampcell import nor2

   cell = nor2(0.5, 2.0, 0.13, name="phase_nor")

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Net
   * - A
     - Metal2
     - gates of the left NMOS and of the PMOS at VDD
   * - B
     - Metal2
     - gates of the right NMOS and of the PMOS at the output
   * - Y
     - Metal2
     - both NMOS drains and the drain of the PMOS of B
   * - VDD
     - Metal2
     - top rail, the PMOS body ring and the NMOS guard ring
   * - VSS
     - Metal2
     - bottom rail, the NMOS body ring and the PMOS guard ring

The keyword arguments, the row form with ``rings=False`` and the refusals are those of ``inverter``. The two columns are 0.5 um apart between their gate bars.

The test cell ``test_nor2`` is the phase NOR ``NO1`` of the clock driver, with its sizes from ``NO1_NA``, ``NO1_NB``, ``NO1_PA`` and ``NO1_PB`` in ``sizing.toml`` (lv_nmos 0.5/0.13 um and lv_pmos 2.0/0.13 um, one finger each). ``draw_cells.py`` refuses a sizing in which the two NMOS or the two PMOS differ. The cell is 9.00 x 16.16 um. In ``signoff run signoff/primitives.toml`` on 45896d3 it is clean in DRC, and matches ``cells/test_nor2.spice`` in LVS with 4 devices and 5 ports. ``make rings`` passes all four devices, and the extraction holds 17.7 fF of wiring capacitance. Its gates are still contacted at both ends, and B, on the right bars, runs 1 um from Y across the row (1.82 fF). The NOR drives the 40 fF budget of D1, so that charge moves its delay by little, and its rows are met.

Test cells
----------

``cells/draw_cells.py`` draws the test cells into ``build/gds/``. Each is its own top cell and has a SPICE schematic in ``cells/``, written apart from the layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Pins
     - Row
   * - test_switch_hv_nmos
     - hv NMOS 60/0.6 um in 10 fingers (charge switch)
     - D G S B GR
     - ``ron_hv_nmos``
   * - test_switch_hv_pmos
     - hv PMOS 20/0.5 um in 10 fingers (output switch)
     - D G S B GR
     - ``ron_hv_pmos``
   * - test_switch_lv_nmos
     - lv NMOS 20/0.13 um in 10 fingers
     - D G S B GR
     - ``ron_lv_nmos``
   * - test_switch_lv_pmos
     - lv PMOS 40/0.13 um in 20 fingers
     - D G S B GR
     - ``ron_lv_pmos``
   * - test_switch_lv_nmos_0p15
     - lv NMOS 0.6/0.13 um in 4 fingers of 0.15 um, the kit's least
     - D G S B GR
     -
   * - test_switch_hv_pmos_0p30
     - hv PMOS 1.2/0.5 um in 4 fingers of 0.3 um, the kit's least
     - D G S B GR
     -
   * - test_switch_lv_pmos_0p42
     - lv PMOS 1.68/0.13 um in 4 fingers of 0.42 um, whose columns are lengthened for M1.d
     - D G S B GR
     -
   * - test_switch_hv_nmos_0p44
     - hv NMOS 1.76/0.6 um in 4 fingers of 0.44 um, whose columns need no lengthening
     - D G S B GR
     -
   * - test_tap_ring_p
     - lv NMOS 1/0.13 um in a ptap ring, its body
     - D G S B
     -
   * - test_tap_ring_n
     - lv PMOS 1/0.13 um in an ntap ring, its well
     - D G S B
     -
   * - test_cap_array
     - 2 x 2 units of 50 x 50 um in a ptap ring (VSS)
     - PLUS MINUS VSS
     - ``cap_array_c``, ``cap_array_bottom_parasitic``, ``cap_array_top_parasitic``
   * - test_inverter
     - the delay cell ``DL1_02``, lv 0.15/2 and 0.4/2 um, in its rings
     - A Y VDD VSS
     - ``inverter_threshold``, ``inverter_delay``
   * - test_nor2
     - the phase NOR ``NO1``, lv 0.5/0.13 and 2.0/0.13 um, in its rings
     - A B Y VDD VSS
     - ``nor2_threshold``, ``nor2_delay``
   * - test_route
     - hv NMOS 4/0.6 um in 2 fingers with a gate pad, each terminal brought up to a TopMetal1 pad by ``route``: the drain by one stack from Metal2, the source from Metal3, the body ring by a strap of three Via1 stacks, and the gate by a stack of every adjacent pair up to TopMetal2 and back down
     - D G S B GR
     -

Each on-resistance bench biases its switch as it sits in the pump and reads the resistance with 10 mV across the channel. The table gives the figures on the extracted netlist with resistance (``parasitics = "rc"``) from ``signoff run signoff/primitives.toml``, and the schematic's figure at ss 125 C from ``signoff sim signoff/primitives.toml BENCH --schematic``, both run on this revision. The straps add 1 to 2 ohm. Note that the hv PMOS row's text gives 533 ohm for the schematic, where this run reads 516.8 ohm.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt, 27 C
     - ss, 125 C
     - schematic, ss 125 C
     - Limit
   * - ron_hv_nmos
     - ohm
     - 239.4
     - 371.8
     - 370.5
     - 425
   * - ron_hv_pmos
     - ohm
     - 361.0
     - 518.9
     - 516.8
     - 615
   * - ron_lv_nmos
     - ohm
     - 35.35
     - 44.49
     - 42.42
     - 49
   * - ron_lv_pmos
     - ohm
     - 50.65
     - 64.15
     - 62.98
     - 73

The four narrow switch cells have no bench. They hold the finger widths at which ``switch`` draws its columns differently: the kit's least lv and hv fingers, and fingers either side of 0.43 um, where a column stops needing to be lengthened for M1.d. In ``signoff run signoff/primitives.toml`` on 45896d3 all four are clean in DRC and match their schematics in LVS, and ``make rings`` passes them. In a scratch copy with the ``switch`` and ``inverter`` of 30c7499, which did not lengthen the columns, ``signoff run signoff/primitives.toml --only drc`` found 5 M1.d errors in each of the three cells under 0.43 um, and none in ``test_switch_hv_nmos_0p44``.

Each tap ring cell holds one small lv device, drawn by ``switch`` without its own rings (``rings=False``), with its gate on Metal1 (G) and its drain and source on Metal2 (D, S). The ring around it is its body, labelled B, and around the PMOS one n-well covers the device and the ring. The kit's LVS treats ptap and ntap as wires, so only a device gives it a circuit to compare. In ``signoff run signoff/primitives.toml --only drc,lvs`` on this revision both cells are clean in DRC and match their schematics in LVS, with the body on B. ``tests/test_tap_ring.py`` also holds each built ring to one closed loop of Activ and Metal1 with contacts on every side, around the device.

The ``cap_array`` bench holds two copies of ``test_cap_array`` with the bottom plate at VDD and the top plate at 2 VDD, as in the pump. In each copy one plate is driven with 1 V of AC at 1 MHz and every other port is held by its own source, so the current in each source gives the capacitance to that port. VSS reaches the substrate through the ptap ring. A netlist with no capacitance from a plate to the substrate, such as the schematic, prints that plate's share as 100% with a line that says why, because a zero would pass its row.

The table gives the figures of ``signoff run signoff/primitives.toml`` on the extracted netlist of this revision (parasitics ``"c"``). The schematic gives 15.032 pF at tt, which is the kit's value of four 50 x 50 um units (``nominal_pf``), and 13.537 pF at ss 125 C with cap bcs. The extraction adds 16.5 fF between the plates, 88.4 fF from MINUS to VSS and 14.5 fF from PLUS to VSS. Each extraction of the array took about 1.2 s (``signoff extract signoff/primitives.toml test_cap_array``).

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt, 27 C
     - ss, 125 C
     - ss, -40 C
     - ff, 125 C
     - Limit
   * - cap_array_c
     - pF
     - 15.049
     - 13.554
     - 13.545
     - 16.555
     - 13.2 to 17.3
   * - cap_array_bottom_parasitic
     - %
     - 0.587
     - 0.652
     - 0.653
     - 0.534
     - 2.0
   * - cap_array_top_parasitic
     - %
     - 0.096
     - 0.107
     - 0.107
     - 0.088
     - 1.5

The gate benches are plain decks that ``benches/gates.py`` writes from ``sizing.toml``. Each places its test cell as the gate sits in the doubler. The delay cell is driven by a copy of the cell before it in the line and loads a copy of the one after it. The NOR is driven on A by the clock's 0.2 ns edges and on B through a gate-sized inverter, and loads copies of its three gates and the 40 fF wiring budget of D1. Each prints ``delay_ns`` for both output edges (the NOR's fall from A and its rise from B, as in the block), from the input through VDD/2 to the output through VDD/2, and ``threshold_v``, the input at which the output crosses VDD/2 in a DC sweep (the NOR with B at VSS). An edge that never comes is printed as 1000 ns and a threshold never crossed as -1 V, each with a line that says why.

The threshold rows allow 0.4 to 0.6 VDD. A delay cell's output moves at about 0.58 V/ns through its middle at the sizing's fastest condition, so a threshold 0.1 VDD off the middle moves each edge of the delay line by about 0.2 ns, within the 0.3 ns that the sizing keeps over the turn-off lead. The sizing picks the delay cell's PMOS as the narrowest that keeps its threshold 20 mV inside that window at every corner (see Doubler sizing). The threshold sweep runs in 20 uV steps. With the input driven through the cell before it, whose gain is high where the cell under test switches, a 1 mV step read the delay cell's threshold 8 mV low, against a direct sweep of its input.

The delay rows hold the least and greatest delay that the sizing measured for the same gate in its drive-side runs over every corner and supply, widened by 10%, on the revision that added the rows (0e35771). The sizing's runs now hold every gate's drawn capacitance and so give longer delays (``[cp_doubler.gate_delays]`` in ``sizing.toml``), because there every node carries the capacitance of both gates on it, while the bench loads the cell under test with schematic copies of its neighbours. The rows keep their windows.

The table gives the gate rows of ``signoff run signoff/primitives.toml`` on 45896d3, after extraction, and of ``signoff sim signoff/primitives.toml BENCH --schematic`` on the same revision. Each delay cell gives both edges of Y, fall first.

.. list-table:: Gate rows at each corner, schematic and after extraction
   :header-rows: 1

   * - Row
     - Limit
     - Netlist
     - tt
     - ss, 125 C
     - ss, -40 C
     - ff, 125 C
     - ff, -40 C
   * - inverter_threshold (V)
     - 0.48 to 0.72
     - both
     - 0.517
     - 0.535
     - 0.542
     - 0.510
     - 0.506
   * - inverter_delay (ns)
     - 0.592 to 2.841
     - schematic
     - 1.036, 1.620
     - 1.567, 2.128
     - 0.937, 1.381
     - 1.333, 1.938
     - 0.766, 1.301
   * - inverter_delay (ns)
     - 0.592 to 2.841
     - extracted
     - 1.265, 1.928
     - 1.923, 2.564
     - 1.172, 1.678
     - 1.580, 2.264
     - 0.921, 1.526
   * - nor2_threshold (V)
     - 0.48 to 0.72
     - both
     - 0.656
     - 0.658
     - 0.635
     - 0.684
     - 0.661
   * - nor2_delay (ns)
     - 0.129 to 0.397
     - schematic
     - 0.239, 0.185
     - 0.306, 0.233
     - 0.281, 0.215
     - 0.217, 0.149
     - 0.199, 0.142
   * - nor2_delay (ns)
     - 0.129 to 0.397
     - extracted
     - 0.255, 0.211
     - 0.328, 0.268
     - 0.301, 0.248
     - 0.231, 0.171
     - 0.211, 0.161

The delay cell's slowest edge after extraction is 2.564 ns at ss 125 C, 0.28 ns inside its row. Its extraction holds 0.46 fF from A to Y, 3.6 fF from A to the rails and 1.5 fF from Y to the rails.

Drawn capacitance of the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The doubler's sizing holds each gate's own layout capacitance in its drive-side runs, as the test cells' extraction measures it. ``design/doubler/gate_parasitics.toml`` keeps the capacitance between every pair of pins of ``test_inverter`` and ``test_nor2`` (A to Y, each signal to each rail, and for the NOR B and the inner node X too), rounded up to 0.01 fF, with the signoff run that it came from. ``make parasitics`` writes it from the extraction of the last ``signoff run signoff/primitives.toml``. Run it after a change to either gate's layout, and then ``make sizing``.

``make test`` ends with ``make parasitics-check`` (``python -m rampcell.check.gate_parasitics check``), after both signoff runs. It reads the fresh extractions in ``build/signoff/primitives/netlists/`` and fails, naming the cell, the pair and both values, where any pair reads more than the file, so a redrawn gate that adds capacitance cannot leave the sizing's delays behind. It also fails on a missing or garbled file or netlist, a negative value, and a capacitor on a net that is no pin.

Ring check
----------

Every MOS device of the library must lie inside its body tap ring and a guard ring of the other kind. A ring that is missing, open or tied to nothing passes DRC, LVS and an RC extraction, so the library checks it on the layout:

.. code-block:: console

   $ python -m rampcell.check.rings build/gds/test_switch_hv_pmos.gds test_switch_hv_pmos

The check flattens the cell and finds each device as an Activ polygon under gate poly. Its kind comes from the n-well, and hv from ThickGateOx. Tap diffusion is Activ without a gate, ptap under pSD outside the n-well and ntap in the n-well without pSD. For each device the check looks for the innermost closed tap ring of its own kind around it (for a PMOS, in the device's own n-well), then for a closed ring of the other kind around that. Each ring must hold contacts under Metal1, and its net, traced through the metal stack, must carry a label of the checked cell itself. Labels of subcells do not count, because in a block they say nothing about whether the ring is routed. The nets are traced on a flat copy of the cell, so a ring that lies wholly inside a placed and mirrored subcell is still found on the label that the cell puts over it, as the pump core labels its output switches' wells W1 and W2.

The check prints a line for each device and each ring, then a summary.

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - every device lies in a closed, contacted and labelled body ring and guard ring
   * - 1
     - a ring is open, missing, of the wrong kind, uncontacted or unlabelled; a device straddles an n-well or ThickGateOx edge; or the cell holds no MOS device
   * - 2
     - the file is missing or is no readable layout, or it holds no cell of that name

``make test`` runs the check on every test cell that holds a guard ring, which are the four switch cells and the two gate cells. The test layouts of ``tests/test_rings.py`` are drawn by ``tests/cases/ring_cases.py``, and include a segment left out of each ring of each switch kind, a gap of one 5 nm grid step in diffusion, implant and well, a ptap guard ring around an NMOS, and two devices of which one lacks its guard ring, drawn in either order.

Two faults in ``signoff/primitives.toml`` plant a bug in ``switch`` that leaves out the left side of its guard ring, or of its body tap ring, and each must make the check fail on ``test_switch_hv_pmos``. With either fault the four switch cells stay clean in the kit's DRC deck and in LVS (``signoff run signoff/primitives.toml --only drc,lvs`` on a patched copy), which is why the ring check exists. The check does not yet trace a guard ring to its supply by name. That comes with the doubler's layout.
