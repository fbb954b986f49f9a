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

=====  =====  ==========================================================
Pin    Layer  Net
=====  =====  ==========================================================
D      Metal2 drain bus, above the device
S      Metal2 source bus, below the device
G      Metal1 gate strips and their side joins
B      Metal1 body tap ring
GR     Metal1 guard ring
=====  =====  ==========================================================

=========  ========  ==========================  ==============================
Kind       PCell     Body tap ring (B)           Guard ring (GR)
=========  ========  ==========================  ==============================
hv_nmos    nmosHV    ptap in the substrate       ntap in its own n-well ring
lv_nmos    nmos      ptap in the substrate       ntap in its own n-well ring
hv_pmos    pmosHV    ntap in the device's well   ptap around the well
lv_pmos    pmos      ntap in the device's well   ptap around the well
=========  ========  ==========================  ==============================

In a block, an NMOS guard ring is tied to the positive supply and a PMOS guard ring to VSS. An hv device is covered by ThickGateOx over its gates and gate strips, and its length may not be shorter than its rated least length (0.6 um for hv_nmos and 0.5 um for hv_pmos, from the SG13G2 Process Specification, sections HV-NMOS and HV-PMOS), although the PCell accepts shorter gates.

The keyword arguments are ``layout`` (a layout to draw into, otherwise a new one), ``name`` (the cell's name), ``strap`` (the width of the source and drain buses, 1.0 um, at least 0.2 um by Mn.a), ``gap`` (the space from the device to the body ring and between the rings, 0.5 um, at least 0.3 um by TGO.b with the ring's pSD) and ``ring_width`` (0.5 um, at least 0.3 um by Cnt.c). A switch of every kind drawn with all three at their least was clean in the kit's KLayout DRC deck, run on its own outside signoff.

A wrong input raises ``ValueError`` with the rule that it breaks, before any shape is drawn:

==========================================  ===========================================
Input                                       Rule named in the error
==========================================  ===========================================
unknown kind                                device kind
fingers not a whole number of at least 1    fingers
length or width off the 5 nm grid           grid
length under the kit's least                ``nmos_minL``, ``pmosHV_minL`` and so on
hv length under its rated least             SG13G2 Process Specification, section HV-NMOS or HV-PMOS
width not divisible into the fingers        grid
finger width under the kit's least          ``nmos_minW``, ``pmosHV_minW`` and so on
finger under 0.30 um, not a multiple of 10 nm  SG13_dev PCell, which would draw it without contacts
==========================================  ===========================================

Without a kit, every generator stops with ``rampcell.KitError`` and a one-line message that says what is missing: ``PDK_ROOT`` unset, a ``PDK_ROOT`` that holds no ``ihp-sg13g2``, or a kit other than ``ihp-sg13g2`` asked for.

tap_ring
--------

``tap_ring(kind, box, width=0.5)`` draws a closed ring of ``ptap`` (substrate) or ``ntap`` (n-well) diffusion around a box given as (left, bottom, right, top) in micrometres. The ring is covered by Metal1 and contacted all round, and its Metal1 carries the pin B. A ptap ring is covered by pSD, and an ntap ring lies in an n-well ring that encloses it by NW.e. Pass ``cell`` to draw the ring into an existing cell, and ``pin`` to give its label another name, as ``switch`` does for GR.

Test cells
----------

``cells/draw_cells.py`` draws the test cells into ``build/gds/``. Each is its own top cell and has a SPICE schematic in ``cells/``, written apart from the layout.

=======================  ================================================  =======================
Cell                     Contents                                          Row
=======================  ================================================  =======================
test_switch_hv_nmos      hv NMOS 60/0.6 um in 10 fingers (charge switch)   ``ron_hv_nmos``
test_switch_hv_pmos      hv PMOS 20/0.5 um in 10 fingers (output switch)   ``ron_hv_pmos``
test_switch_lv_nmos      lv NMOS 20/0.13 um in 10 fingers                  ``ron_lv_nmos``
test_switch_lv_pmos      lv PMOS 40/0.13 um in 20 fingers                  ``ron_lv_pmos``
test_tap_ring_p          ptap ring around an empty 10 x 10 um box
test_tap_ring_n          ntap ring around an empty 10 x 10 um box
=======================  ================================================  =======================

Each on-resistance bench biases its switch as it sits in the pump and reads the resistance with 10 mV across the channel. The table gives the figures on the extracted netlist with resistance (``parasitics = "rc"``) from ``signoff run signoff/primitives.toml``, and the schematic's figure at ss 125 C from ``signoff sim signoff/primitives.toml BENCH --schematic``, both run on this revision. The straps add 1 to 2 ohm. Note that the hv PMOS row's text gives 533 ohm for the schematic, where this run reads 516.8 ohm.

============  ======  ===========  ===========  ==================  =======
Row           Unit    tt, 27 C     ss, 125 C    schematic, ss 125 C  Limit
============  ======  ===========  ===========  ==================  =======
ron_hv_nmos   ohm     239.4        371.8        370.5               425
ron_hv_pmos   ohm     361.0        518.9        516.8               615
ron_lv_nmos   ohm     35.35        44.49        42.42               49
ron_lv_pmos   ohm     50.65        64.15        62.98               73
============  ======  ===========  ===========  ==================  =======

The tap ring cells hold no device, and signoff's LVS refuses an analog cell whose schematic has none. Their connectivity is checked instead by ``tests/test_tap_ring.py``, which holds each built ring to one closed loop of Activ and Metal1 with contacts on every side, one net, and the label B.
