Primitives
==========

The primitives draw IHP SG13G2 devices with the kit's SG13_dev PCells and wire them in ``klayout.db``. Every generator takes sizes in micrometres, checks them against the kit's rules before it draws anything, and returns a ``klayout.db.Cell`` with its pins labelled on metal. The kit is found through ``PDK_ROOT``.

switch
------

``switch(kind, w, l, fingers)`` draws a wide MOS switch as the fingers of one PCell. The fingers' sources are strapped on Metal1 and Metal2 to a Metal2 bus below the device, and the drains to a Metal2 bus above it. Each gate finger is contacted at both ends, and the two gate strips are joined on Metal1 on both sides. The device sits inside its body tap ring, which is of its own kind, and a guard ring of the opposite kind outside that.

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

The keyword arguments are ``layout`` (a layout to draw into, otherwise a new one), ``name`` (the cell's name), ``strap`` (the width of the source and drain buses, 1.0 um, at least 0.2 um by Mn.a), ``gap`` (the space from the device to the body ring and between the rings, 0.5 um, at least 0.3 um by TGO.b with the ring's pSD), ``ring_width`` (0.5 um, at least 0.3 um by Cnt.c) and ``rings`` (True; with False the device is drawn with its pins D G S alone, for a cell that places its own ring around it, as the tap ring test cells do). A switch of every kind drawn with all three at their least was clean in the kit's KLayout DRC deck, run on its own outside signoff.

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

Ring check
----------

Every MOS device of the library must lie inside its body tap ring and a guard ring of the other kind. A ring that is missing, open or tied to nothing passes DRC, LVS and an RC extraction, so the library checks it on the layout:

.. code-block:: console

   $ python -m rampcell.check.rings build/gds/test_switch_hv_pmos.gds test_switch_hv_pmos

The check flattens the cell and finds each device as an Activ polygon under gate poly. Its kind comes from the n-well, and hv from ThickGateOx. Tap diffusion is Activ without a gate, ptap under pSD outside the n-well and ntap in the n-well without pSD. For each device the check looks for the innermost closed tap ring of its own kind around it (for a PMOS, in the device's own n-well), then for a closed ring of the other kind around that. Each ring must hold contacts under Metal1, and its net, traced through the metal stack, must carry a label of the checked cell itself. Labels of subcells do not count, because in a block they say nothing about whether the ring is routed.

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

``make test`` runs the check on every test cell that holds a MOS device, which are the four switch cells. The test layouts of ``tests/test_rings.py`` are drawn by ``tests/cases/ring_cases.py``, and include a segment left out of each ring of each switch kind, a gap of one 5 nm grid step in diffusion, implant and well, a ptap guard ring around an NMOS, and two devices of which one lacks its guard ring, drawn in either order.

Two faults in ``signoff/primitives.toml`` plant a bug in ``switch`` that leaves out the left side of its guard ring, or of its body tap ring, and each must make the check fail on ``test_switch_hv_pmos``. With either fault the four switch cells stay clean in the kit's DRC deck and in LVS (``signoff run signoff/primitives.toml --only drc,lvs`` on a patched copy), which is why the ring check exists. The check does not yet trace a guard ring to its supply by name. That comes with the doubler's layout.
