"""Waveforms for the nest check"""

VDD, VOUT, VTH = 1.2, 2.1, 0.6
PERIOD = 50e-9


def ramp(time, start, width, low, high):
    """low before start, high after start + width, straight between."""
    if time <= start:
        return low
    if time >= start + width:
        return high
    return low + (high - low) * (time - start) / width


def pulse(time, rise, fall, low, high, edge=0.5e-9):
    """One pulse per period, rising at rise and falling at fall within it."""
    phase = time % PERIOD
    if phase < fall:
        return ramp(phase, rise, edge, low, high)
    return ramp(phase, fall, edge, high, low)


def table(gate_on, gate_off, periods=4, step=0.1e-9):
    """Rows of time, B1, G1, B2, G2 and VOUT as wrdata writes them.

    Each bottom plate is high from 2 to 24 ns of its half of the period, and each
    output gate is low from gate_on to gate_off; the second switch runs half a period later."""
    rows = []
    for index in range(int(periods * PERIOD / step)):
        time = index * step
        late = time + PERIOD / 2
        b1, b2 = pulse(time, 2e-9, 24e-9, 0, VDD), pulse(late, 2e-9, 24e-9, 0, VDD)
        g1, g2 = pulse(time, gate_on, gate_off, VOUT, 0), pulse(late, gate_on, gate_off, VOUT, 0)
        values = (b1, g1, b2, g2, VOUT)
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    return "\n".join(rows) + "\n"


# gate phases nested in the plate phases, and the same edges the wrong way round
NESTED = table(gate_on=4e-9, gate_off=20e-9)
REVERSED = table(gate_on=1e-9, gate_off=25e-9)


def shared_pulse(time, rise, fall, edge=0.5e-9, hold=1.0e-9):
    """A bottom plate whose charge is shared with the other plate before each edge: it stops near
    half VDD for hold before its driver takes it up at rise, and again before its driver takes it
    down after fall, wavering 10 mV about half VDD so that it crosses it several times."""
    phase = time % PERIOD
    waver = lambda moment: VDD / 2 + 0.01 * (1 if int(moment / 0.2e-9) % 2 else -1)
    if phase < rise - hold:
        return 0.0
    if phase < rise:
        return waver(phase)
    if phase < fall:
        return ramp(phase, rise, edge, VDD / 2, VDD)
    if phase < fall + edge:
        return ramp(phase, fall, edge, VDD, VDD / 2)
    if phase < fall + edge + hold:
        return waver(phase)
    return ramp(phase, fall + edge + hold, edge, VDD / 2, 0.0)


def shared_table(gate_on, gate_off, periods=4, step=0.05e-9):
    """As table, with plates that share their charge: each is driven high from 2 to 24 ns of its half."""
    rows = []
    for index in range(int(periods * PERIOD / step)):
        time = index * step
        late = time + PERIOD / 2
        b1, b2 = shared_pulse(time, 2e-9, 24e-9), shared_pulse(late, 2e-9, 24e-9)
        g1, g2 = pulse(time, gate_on, gate_off, VOUT, 0), pulse(late, gate_on, gate_off, VOUT, 0)
        values = (b1, g1, b2, g2, VOUT)
        rows.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    return "\n".join(rows) + "\n"


# the nested gate phases in plates that share their charge: the same phases and leads as NESTED
SHARED = shared_table(gate_on=4e-9, gate_off=20e-9)
