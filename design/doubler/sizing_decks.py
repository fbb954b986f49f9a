"""Sizing decks"""

from sizing_circuits import (BIASES, CAP_SIDES, CHARGE, CHARGE_FINGERS, DEAD_P, DELAY_N, DELAY_P, DROP, GATE_CELL,
                             LINE_STEP_N, LINE_STEP_P, NODE_LOADS, OUTPUT_FINGERS, WELL_OUT, WELL_PUMP, WIRING,
                             inverter, phase_devices)
from sizing_parts import device, device_lines, wiring_lines
from sizing_runs import start_lines
from sizing_spec import PLATE_FALL, PLATE_UP

START, EDGE = 5e-9, 0.2e-9  # first clock edge and edge time of the runs' sources
DRIVE_STEP = "50p"  # largest time step of the drive-side runs

# output capacitor and load of the pump core in the drive-side runs, F and A
OUT_REFERENCE = 22e-12
LOAD_REFERENCE = 100e-6


# the corner's models and supply

def header(corner_, vdd=None):
    lines = [f".lib cornerMOShv.lib mos_{corner_.process}", f".lib cornerMOSlv.lib mos_{corner_.process}",
             f".lib cornerCAP.lib cap_{corner_.cap}", f".temp {corner_.temp:g}"]
    return "\n".join(lines) + f"\n.param vdd={vdd if vdd is not None else corner_.vdd:g}\n"


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def fixture(name, kind, w, l, fingers, voltages, parts=None):
    """One device with a source on each terminal: '0' is ground and 'ramp' moves from VDD to 2 VDD."""
    lines, nodes = [], []
    for pin, value in zip("dgsb", voltages):
        if value == "0":
            nodes.append("0")
            continue
        nodes.append(f"{name}_{pin}")
        if value == "ramp":
            lines.append(f"V{name} {name}_{pin} 0 pwl(0 {{vdd}} 1n {{vdd}} 2n {{2*vdd}})")
        else:
            lines.append(f"V{name}_{pin} {name}_{pin} 0 {{{value}}}")
    return lines + device_lines([(name, kind, w, l, fingers, *nodes)], parts)


def device_deck(corner_, vpump, parts=None):
    """On-resistance and node charge runs at one corner, with the high pump node at vpump."""
    lines = [f"* device data at {corner_.name}", header(corner_).rstrip(), f".param drop={DROP:g} vpump={vpump:g}"]
    for position, (kind, w, l, fingers, *voltages) in BIASES.items():
        lines += fixture(position, kind, w, l, fingers, voltages, parts)
    for load, (kind, w, l, fingers, *voltages) in NODE_LOADS.items():
        lines += fixture(load, kind, w, l, fingers, voltages, parts)
    for index, side in enumerate(CAP_SIDES):
        lines.append(f"Vcap{index} cap{index} 0 pwl(0 0 1n 0 2n 1)")
        lines.append(f"Xcap{index} cap{index} 0 cap_cmim w={side:g}u l={side:g}u")
    lines += [".control", "set num_threads=1", "op"]
    for position in BIASES:
        lines.append(f"let ron_{position} = {DROP:g} / abs(i(V{position}_d))")
        lines.append(f"print ron_{position}")
    lines.append("tran 10p 4n")
    for load in NODE_LOADS:
        lines.append(f"meas tran q_{load} integ i(V{load}) from=0 to=4n")
    for index in range(len(CAP_SIDES)):
        lines.append(f"meas tran q_cap{index} integ i(Vcap{index}) from=0 to=4n")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_names():
    return ([f"ron_{position}" for position in BIASES] + [f"q_{load}" for load in NODE_LOADS]
            + [f"q_cap{index}" for index in range(len(CAP_SIDES))])


def threshold_deck(corner_, vout, tag):
    """A deck that prints the output switch's threshold at one VOUT, as |Vgs| at 100 nA per square."""
    lines = [f"* output switch threshold {tag}", header(corner_).rstrip(),
             f"Vth_s th_s 0 {vout:g}", f"Vth_d th_d 0 {vout - DROP:g}", f"Vth_g th_g 0 {vout:g}",
             device("TH", "hv_pmos", 1.0, 0.5, 1, "th_d", "th_g", "th_s", "th_s")]
    lines += [".control", "set num_threads=1", f"dc Vth_g 0 {vout:g} 0.002", "let th_id = abs(i(Vth_d))",
              "meas dc th_vg when th_id=2e-7", f"let vth = {vout:g} - th_vg", "print vth", ".endc", ".end", ""]
    return "\n".join(lines)


def shifter_deck(shifter, output_width, corner_, vdd, vout, tag, period, off_level, parts=None):
    """One level shifter driving its output switch, with the gate taken as off at off_level."""
    lines = [f"* level shifter {tag}", header(corner_, vdd).rstrip(), f".param vout={vout:g}",
             "Vout vout 0 {vout}", "Vls vout vls 0",
             f"Vp p1 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})",
             f"Vpb pb1 0 pulse({{vdd}} 0 {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    switch = ("MP", "hv_pmos", output_width, 0.5, OUTPUT_FINGERS, "vout", "gm", "vout", "vout")
    lines += device_lines(shifter.devices(1) + [switch], parts)
    lines += ["Vgate g1 gm 0", f"CwG g1 0 {WIRING['G']:.6g}"]
    lines += [".control", "set num_threads=1", f'set off_level = "{off_level:.6g}"',
              f"tran 10p {ns(START + 2 * period)}",
              f"meas tran p_on when v(p1)={vdd / 2:g} rise=2",
              f"meas tran g_on when v(g1)={vout / 2:g} fall=2",
              f"meas tran p_off when v(p1)={vdd / 2:g} fall=2",
              "meas tran g_off when v(g1)=$off_level rise=2",
              "let ton_ns = (g_on - p_on) * 1e9", "let toff_ns = (g_off - p_off) * 1e9", "print ton_ns toff_ns",
              f"meas tran q_vout integ i(Vls) from={ns(START + period)} to={ns(START + 2 * period)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def sharing_lines(index, other, vdd):
    """(control lines, figure names) of the sharing that ends plate index's phase, read from $start on.

    Both devices that held the plates let go, the switch joins the plates, and the other phase's devices
    take over once it has let go. An edge that never comes fails its measure, and the run gives no figures."""
    lines = [
        # the switch conducts from the later of its gates' rises to the earlier of their falls
        f"meas tran rg{index}_on when v(rg)={vdd / 2:g} rise=1 td=$start",
        f"meas tran rk{index}_on when v(rk)={vdd / 2:g} rise=1 td=$start",
        f"let share{index}_on = (rg{index}_on + rk{index}_on + abs(rg{index}_on - rk{index}_on)) / 2",
        f'set share_on = "$&share{index}_on"',
        f"meas tran rg{index}_off when v(rg)={vdd / 2:g} fall=1 td=$share_on",
        f"meas tran rk{index}_off when v(rk)={vdd / 2:g} fall=1 td=$share_on",
        f"let share{index}_off = (rg{index}_off + rk{index}_off - abs(rg{index}_off - rk{index}_off)) / 2",
        f'set share_off = "$&share{index}_off"',
        f"meas tran up{index}_off when v(bu{index})={vdd / 2:g} rise=1 td=$start",
        f"meas tran down{other}_off when v(bd{other})={vdd / 2:g} fall=1 td=$start",
        f"meas tran down{index}_on when v(bd{index})={vdd / 2:g} rise=1 td=$share_off",
        f"meas tran up{other}_on when v(bu{other})={vdd / 2:g} fall=1 td=$share_off",
        f"meas tran rise{index}_v find v(b{other}) at=$share_off",
        f"meas tran fall{index}_v find v(b{index}) at=$share_off",
        f"let sharing{index}_ns = (share{index}_off - share{index}_on) * 1e9",
        # the later of two times is (a + b + |a - b|) / 2, the earlier (a + b - |a - b|) / 2
        f"let let_go = (up{index}_off + down{other}_off + abs(up{index}_off - down{other}_off)) / 2",
        f"let take_over = (down{index}_on + up{other}_on - abs(down{index}_on - up{other}_on)) / 2",
        f"let open{index}_ns = (share{index}_on - let_go) * 1e9",
        f"let close{index}_ns = (take_over - share{index}_off) * 1e9",
        f"let dead{index}_ns = (open{index}_ns + close{index}_ns - abs(open{index}_ns - close{index}_ns)) / 2",
        f"let gap{index}_v = abs(fall{index}_v - rise{index}_v)",
        f"print sharing{index}_ns dead{index}_ns rise{index}_v gap{index}_v",
    ]
    return lines, [f"sharing{index}_ns", f"dead{index}_ns", f"rise{index}_v", f"gap{index}_v"]


def drive_deck(devices, corner_, vdd, vout, fly, output_width, tag, period, off_level, latch=False,
               charge_width=CHARGE[1], out=OUT_REFERENCE, load=LOAD_REFERENCE, parts=None, plates=(0.0, 0.0)):
    lines = [f"* drive side {tag}", header(corner_, vdd).rstrip(), f".param vout={vout:g}",
             "Vck vck 0 {vdd}", "Vdr vdr 0 {vdd}", "Vch vch 0 {vdd}", "Vout vout 0 {vout}", "Vls vout vls 0",
             f"Cout vpo 0 {out:.6g}", f"Iload vpo 0 {load:.6g}",
             f"Vclk clk 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    lines += core_lines(devices, fly, output_width, latch, charge_width, parts, plates)

    # start from the state before a clock edge, so no run of a sweep starts where the pump never is
    lines += start_lines(devices, vdd, vout, latch)

    lines += [".control", "set num_threads=1", f'set off_level = "{off_level:.6g}"',
              f"tran {DRIVE_STEP} {ns(START + 3.1 * period)}"]
    names = ["q_clock", "q_drive"]
    shared = any(entry[0] == "MSA" for entry in devices)
    for index, other in ((1, 2), (2, 1)):
        found, measured = phase_measures(index, other, vdd, vout, period, shared, latch)
        lines += found
        names += measured
    if not latch and any(entry[0] == GATE_CELL + "_N" for entry in devices):
        found, measured = gate_delay_measures(vdd, period)
        lines += found
        names += measured

    window = f"from={ns(START + 2 * period)} to={ns(START + 3 * period)}"
    lines += [f"meas tran q_clock integ i(Vck) {window}", f"meas tran q_drive integ i(Vdr) {window}"]

    # charge that the charge switches pass, which the plates then push on to VOUT
    lines += [f"meas tran q_charge integ i(Vch) {window}"]
    names.append("q_charge")
    if not latch:
        lines += [f"meas tran q_vout integ i(Vls) {window}"]
        names.append("q_vout")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def core_lines(devices, fly, output_width, latch, charge_width, parts, plates):
    """The drive side's devices with the pump core that it drives, the wiring budgets and the plates.

    The pump core sits on its own output capacitor and load, precharged to the VOUT that supplies
    the level shifters. Each bottom plate then lifts its pump node as in the block, so it rises
    and falls at the block's pace. A flying capacitor to ground made every plate edge, and so
    the conduction time, far too slow."""
    lines, core = [], []
    for index, other in ((1, 2), (2, 1)):
        node, well = f"n{index}", f"w{index}"
        gate = f"n{other}" if latch else f"gm{index}"
        lines += [f"Vfly{index} b{index} bf{index} 0", f"Cfly{index} bf{index} {node} {fly:.6g}"]
        core += [(f"MN{index}", "hv_nmos", charge_width, 0.6, CHARGE_FINGERS, node, f"n{other}", "vch", "0"),
                 (f"MP{index}", "hv_pmos", output_width, 0.5, OUTPUT_FINGERS, node, gate, "vpo", well),
                 (f"MW{index}A",) + WELL_PUMP + (well, "vpo", node, well),
                 (f"MW{index}B",) + WELL_OUT + (well, node, "vpo", well)]
        if not latch:
            lines.append(f"Vgate{index} g{index} gm{index} 0")
    lines += device_lines(list(devices) + core, parts)
    lines += wiring_lines(latch, {node for entry in list(devices) + core for node in entry[5:9]})

    # each flying capacitor's plate parasitics, as shares of its capacitance
    bottom, top = plates
    for index in (1, 2):
        lines += [f"Cpb{index} b{index} 0 {bottom * fly:.6g}"] if bottom > 0 else []
        lines += [f"Cpt{index} n{index} 0 {top * fly:.6g}"] if top > 0 else []
    return lines


def phase_measures(index, other, vdd, vout, period, shared, latch):
    """(control lines, figure names) of one whole bottom-plate phase after the first period.

    The phase starts where the plate reaches PLATE_UP of VDD, because a plate that shares its charge
    stops near half VDD on its way up and on its way down and may cross it there more than once."""
    fall = PLATE_FALL * vdd
    lines = [f"meas tran b{index}_up when v(b{index})={PLATE_UP * vdd:g} rise=1 td={ns(START + period)}",
             f'set start = "$&b{index}_up"',
             f"meas tran b{index}_down when v(b{index})={vdd / 2:g} fall=1 td=$start",
             f'set down = "$&b{index}_down"',
             f"meas tran b{index}_top max v(b{index}) from=$start to=$down",
             f"let fall_level = b{index}_top - {fall:g}", 'set fall_level = "$&fall_level"',
             # the plate starts to fall where it last leaves its peak, as the pump bench reads it;
             # a bump as the chain switches, or a sag while it delivers, sets no earlier start
             f"let above{index} = time * (v(b{index}) ge fall_level) * (time ge b{index}_up)"
             f" * (time le b{index}_down)",
             f"let b{index}_fall = vecmax(above{index})",
             f"let early = b{index}_up - {period / 4:g}", 'set early = "$&early"',
             f"let high{index}_ns = (b{index}_down - b{index}_up) * 1e9",
             f"print high{index}_ns"]
    names = [f"high{index}_ns"]
    if shared:
        found, measured = sharing_lines(index, other, vdd)
        lines += found
        names += measured
    if latch:
        return lines, names

    # the gate phase may rise before the plate reaches PLATE_UP of VDD, so its turn-on is sought from early
    lines += [f"meas tran p{index}_on when v(p{index})={vdd / 2:g} rise=1 td=$early",
              f"meas tran p{index}_off when v(p{index})={vdd / 2:g} fall=1 td=$start",
              f"meas tran g{index}_on when v(g{index})={vout / 2:g} fall=1 td=$early",
              f"meas tran g{index}_start when v(g{index})=$off_level fall=1 td=$early",
              f"meas tran g{index}_off when v(g{index})=$off_level rise=1 td=$start",
              f"let lead{index}_ns = (b{index}_fall - g{index}_off) * 1e9",
              f"let onset{index}_ns = (g{index}_start - b{index}_up) * 1e9",
              f"let ton{index}_ns = (g{index}_on - p{index}_on) * 1e9",
              f"let toff{index}_ns = (g{index}_off - p{index}_off) * 1e9",
              f"let conduct{index}_ns = (g{index}_off - g{index}_start) * 1e9",
              f"print lead{index}_ns onset{index}_ns ton{index}_ns toff{index}_ns conduct{index}_ns",
              f"let edge_from = p{index}_off - 1e-9", f"let edge_to = g{index}_off + 2e-9",
              'set edge_from = "$&edge_from"', 'set edge_to = "$&edge_to"',
              f"meas tran q_gate{index} integ i(Vgate{index}) from=$edge_from to=$edge_to"]
    names += [f"lead{index}_ns", f"onset{index}_ns", f"ton{index}_ns", f"toff{index}_ns",
              f"conduct{index}_ns", f"q_gate{index}"]
    return lines, names


def gate_delay_measures(vdd, period):
    """(control lines, figure names) of the delays of two gates that the primitives' rows hold.

    They are the phase NOR NO1 and the second delay cell of the first line, each into its load here,
    both edges, input and output through VDD/2. The NOR rises from its other input, as it does in
    the block."""
    half, after = vdd / 2, ns(START + period)
    lines = [f"meas tran nor_in_up when v(clk)={half:g} rise=1 td={after}", 'set from = "$&nor_in_up"',
             f"meas tran nor_out_down when v(f1)={half:g} fall=1 td=$from",
             f"meas tran nor_other_down when v(f2d)={half:g} fall=1 td={after}", 'set from = "$&nor_other_down"',
             f"meas tran nor_out_up when v(f1)={half:g} rise=1 td=$from",
             f"meas tran cell_in_down when v(d1_1)={half:g} fall=1 td={after}", 'set from = "$&cell_in_down"',
             f"meas tran cell_out_up when v(d1_2)={half:g} rise=1 td=$from",
             f"meas tran cell_in_up when v(d1_1)={half:g} rise=1 td={after}", 'set from = "$&cell_in_up"',
             f"meas tran cell_out_down when v(d1_2)={half:g} fall=1 td=$from",
             "let nor_fall_ns = (nor_out_down - nor_in_up) * 1e9", "let nor_rise_ns = (nor_out_up - nor_other_down) * 1e9",
             "let cell_rise_ns = (cell_out_up - cell_in_down) * 1e9",
             "let cell_fall_ns = (cell_out_down - cell_in_up) * 1e9",
             "print nor_fall_ns nor_rise_ns cell_rise_ns cell_fall_ns"]
    return lines, ["nor_fall_ns", "nor_rise_ns", "cell_rise_ns", "cell_fall_ns"]


def delay_deck(corner_, vdd, tag, period, cells=6, p=DELAY_P, parts=None):
    lines = [f"* delay cells {tag}", header(corner_, vdd).rstrip(), "Vck vck 0 {vdd}",
             f"Vin in 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    nodes = ["in", "a0"] + [f"a{cell}" for cell in range(1, cells + 1)]
    devices = inverter("IN", "in", "a0", "vck")
    for cell in range(1, cells + 1):
        devices += inverter(f"DL{cell}", nodes[cell], nodes[cell + 1], "vck", DELAY_N, p)
    lines += device_lines(devices, parts)
    lines += [".control", "set num_threads=1", f"tran 20p {ns(START + 2 * period)}",
              f"meas tran rise_from when v(a2)={vdd / 2:g} rise=2",
              f"meas tran rise_to when v(a{cells})={vdd / 2:g} rise=2",
              f"meas tran fall_from when v(a2)={vdd / 2:g} fall=2",
              f"meas tran fall_to when v(a{cells})={vdd / 2:g} fall=2",
              f"let cell_ns = (rise_to - rise_from + fall_to - fall_from) / {2 * (cells - 2)} * 1e9",
              "print cell_ns", ".endc", ".end", ""]
    return "\n".join(lines)


DEAD_NAMES = ["kick1_v", "kick2_v", "gap1_ns", "gap2_ns"]


def dead_deck(corner_, vdd, tag, period, load_w, dead_p=DEAD_P):
    """The phases with their dead-time cells, each phase loaded as in the block, as the schematic has the
    devices: how far each dead-time cell's output goes past either rail, and the phases' gap, where one
    phase has fallen and the other not yet risen."""
    lines = [f"* dead-time cells {tag}", header(corner_, vdd).rstrip(), "Vck vck 0 {vdd}",
             f"Vclk clk 0 pulse(0 {{vdd}} {ns(START)} {ns(EDGE)} {ns(EDGE)} {ns(period / 2 - EDGE)} {ns(period)})"]
    devices = phase_devices("vck", load_w, dead_p)
    for index in (1, 2):
        # each phase drives its wire, the first cell of its delay line and its gate phase's inverter
        devices += inverter(f"LD{index}", f"f{index}", f"l{index}", "vck", LINE_STEP_N, LINE_STEP_P)
        devices += inverter(f"LG{index}", f"f{index}", f"m{index}", "vck")
        lines.append(f"CwD{index} f{index} 0 {WIRING['D']:.6g}")
    lines += device_lines(devices)
    window = f"from={ns(START + period)} to={ns(START + 3 * period)}"
    half = f"{vdd / 2:g}"
    lines += [".control", "set num_threads=1", f"tran 10p {ns(START + 3 * period)}"]
    for index in (1, 2):
        lines += [f"meas tran top{index} max v(f{index}y) {window}", f"meas tran bottom{index} min v(f{index}y) {window}",
                  f"let over{index} = top{index} - {vdd:g}", f"let under{index} = 0 - bottom{index}",
                  f"let kick{index}_v = (over{index} + under{index} + abs(over{index} - under{index})) / 2"]
    lines += [f"meas tran down1 when v(f1)={half} fall=2", f"meas tran up2 when v(f2)={half} rise=2",
              f"meas tran down2 when v(f2)={half} fall=2", f"meas tran up1 when v(f1)={half} rise=2",
              "let gap1_ns = (up2 - down1) * 1e9", "let gap2_ns = (up1 - down2) * 1e9",
              "print " + " ".join(DEAD_NAMES), ".endc", ".end", ""]
    return "\n".join(lines)


def cell_threshold_deck(corner_, p, tag):
    """The delay cell's input where its output crosses VDD/2, in a DC sweep of that input itself."""
    lines = [f"* delay cell threshold {tag}", header(corner_).rstrip(), "Vdd vdd 0 {vdd}", "Vin a 0 0"]
    lines += [device(*entry[:9]) for entry in inverter("DL", "a", "y", "vdd", DELAY_N, p)]
    lines += [".control", "set num_threads=1", f"dc Vin 0 {corner_.vdd:g} 0.001",
              f"meas dc threshold_v find v(a) when v(y)={corner_.vdd / 2:g}", ".endc", ".end", ""]
    return "\n".join(lines)
