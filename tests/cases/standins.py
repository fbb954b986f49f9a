"""Stand-ins for cp_doubler: its ports and probe nets, driven by sources whose answers are known"""

PERIOD = 50e-9
WINDOW_A, WINDOW_B, WINDOW_END = 400e-9, 700e-9, 1000e-9  # 8 settling periods, two windows of 6


def repeated(points, periods=52):
    """A PWL source of one period's (time, value) points, repeated from time 0."""
    found = []
    for period in range(periods):
        found += [f"{period * PERIOD + time:.6e} {value:g}" for time, value in points]
    return "pwl(" + " ".join(found) + ")"


def phases(gate_rise):
    """B1 high from 10 to 30 ns of each period, falling over 1 ns, so it leaves 1.14 V at 30.05 ns;
    G1 low from 12 ns, back at 2.0 V after a 10 ps edge at gate_rise. B2 and G2 run half a period later."""
    plate = [(0, 0), (10e-9, 0), (10.5e-9, 1.2), (30e-9, 1.2), (31e-9, 0), (PERIOD - 1e-12, 0)]
    gate = [(0, 2.0), (12e-9, 2.0), (12.2e-9, 0), (gate_rise, 0), (gate_rise + 10e-12, 2.0), (PERIOD - 1e-12, 2.0)]
    phase = [(0, 0), (11e-9, 0), (11.2e-9, 1.2), (28e-9, 1.2), (28.2e-9, 0), (PERIOD - 1e-12, 0)]
    late = lambda points: sorted(((time + PERIOD / 2) % PERIOD, value) for time, value in points)
    return {"b1": plate, "g1": gate, "p1": phase, "b2": late(plate), "g2": late(gate), "p2": late(phase)}


def standin(vout, gate_rise=29.05e-9, vdd_ohm=6e3, clock_ohm=36e3, switching=True):
    # P1 rises through 0.6 V at 11.1 ns and falls through it at 28.1 ns of each period
    """A cp_doubler of sources: VOUT from a SPICE source value (or, after 'B:', a behavioural
    expression; None leaves VOUT to the bench), VDD loaded by a resistor and CLK by another."""
    lines = [".subckt cp_doubler VDD VSS CLK VOUT", f"Rvdd VDD VSS {vdd_ohm:g}", f"Rclk CLK VSS {clock_ohm:g}"]
    if vout is not None:
        lines.append(f"Bvout VOUT VSS V={vout[2:]}" if vout.startswith("B:") else f"Vvout VOUT VSS {vout}")
    for net, points in phases(gate_rise).items():
        if not switching:
            points = [(0, {"g": 2.0, "b": 1.2, "p": 0}[net[0]]), (PERIOD, {"g": 2.0, "b": 1.2, "p": 0}[net[0]])]
            lines.append(f"V{net} {net} VSS {repeated(points, 1)}")
        else:
            lines.append(f"V{net} {net} VSS {repeated(points)}")
    # the nets that the benches' operating point starts from
    lines += [f"R{net} {net} VSS 1meg" for net in ("d1", "d2", "n1", "n2")]
    return "\n".join(lines + [".ends"])


# VOUT sources
STEADY = "2.0"
SQUARE = repeated([(0, 2.025), (25e-9, 2.025), (25.01e-9, 1.975), (50e-9 - 0.01e-9, 1.975)])
RISING = f"pwl(0 2.0 {WINDOW_B:.6e} 2.0 {WINDOW_B + 1e-12:.6e} 2.005 {WINDOW_END + 1e-9:.6e} 2.005)"
FALLING = f"pwl(0 2.0 {WINDOW_B:.6e} 2.0 {WINDOW_B + 1e-12:.6e} 1.995 {WINDOW_END + 1e-9:.6e} 1.995)"
COLLAPSING = f"pwl(0 1.5 {WINDOW_END + 1e-9:.6e} 0.5)"

# VOUT of the startup bench: settled at 2.0 V while precharged, else a ramp from 0 V
REACHING = "B:{vic} > 1 ? 2.0 : min(2.0 * time / 1u, 2.0)"
STALLING = "B:{vic} > 1 ? 2.0 : min(2.0 * time / 1u, 1.7)"
# a settled start with 50 mV of square ripple in both runs, whose means agree while its trough is 25 mV low
RIPPLING = "B:2.0 + 0.025 * (sin(2 * 3.14159265 * time / 50n) > 0 ? 1 : -1) - ({vic} > 1 ? 0 : max(2.0 - 2.0 * time / 1u, 0))"
# a start that ends at 97.9% of the precharged mean, just under the 98% row
SHORT = "B:{vic} > 1 ? 2.0 : min(2.0 * time / 1u, 1.958)"
# a pump that collapses below 0 V in both runs, as with a flying capacitor open
COLLAPSED = "B:{vic} > 1 ? -0.7 : -0.7 * min(time / 1u, 1)"

# VOUT of the load step bench: a dip to 1.5 V before the step at 705 ns, and one to 1.9 V after it
DIPPING = ("pwl(0 2.3 300n 2.3 310n 1.5 320n 2.3 705n 2.3 800n 1.9 900n 2.0 1500n 2.0)")
