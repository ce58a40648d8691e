"""Steady states of the Van Dyke transducer for the benches' presets: loaded with ideal switches (window),
and open circuit (start)."""

import argparse
import math
from dataclasses import dataclass, field
from pathlib import Path

C_PEH = 100e-9
C_M = 5.3e-9
L_M = 478.0
R_M = 30e3
FREQUENCY = 100.0
OPEN_CIRCUIT_V = 1.5
C_FLY = 100e-9
STAGES = 4


def drive_amplitude(open_circuit=OPEN_CIRCUIT_V, frequency=FREQUENCY):
    """Source amplitude that gives the open-circuit amplitude across C_peh."""
    omega = 2 * math.pi * frequency
    branch = complex(R_M, omega * L_M - 1 / (omega * C_M))
    peh = complex(0, -1 / (omega * C_PEH))
    return open_circuit * abs(branch + peh) / abs(peh)


def share(v_first, c_first, v_second, c_second):
    """Voltage of two capacitors once connected in parallel: total charge over total capacitance."""
    return (c_first * v_first + c_second * v_second) / (c_first + c_second)


def flip(voltage, flying, c_peh=C_PEH, c_fly=C_FLY):
    """Share with each flying capacitor in turn, short, and return them in reverse order and polarity.

    voltage is V(p) - V(n) before the flip; flying holds ka - kb of each capacitor, which keeps its sign.
    Returns the voltage after the flip and the capacitors' new voltages.
    """
    sign = 1 if voltage >= 0 else -1
    level, held = abs(voltage), list(flying)
    for k in range(len(held)):
        level = share(level, c_peh, held[k], c_fly)
        held[k] = level
    level = 0.0
    for k in reversed(range(len(held))):
        # Reversed: ka goes to the low side, so C_peh sees -held[k].
        level = share(level, c_peh, -held[k], c_fly)
        held[k] = -level
    return sign * level, held


@dataclass
class State:
    time: float
    current: float          # motional current, into p
    v_cm: float             # voltage on C_m, in the sense of the current
    v_peh: float            # V(p) - V(n)
    flying: list = field(default_factory=list)
    drive_phase: float = 0  # drive source phase at this instant, radians


def steady_state(vrec, drop=0.015, lag=136e-6, cycles=60, step=1e-6, lead=0.5e-3):
    """Run the ideal rectifier to its periodic state, and return the state `lead` before a zero crossing
    of the motional current that ends a conduction of the p-side diode, with the time to that crossing.

    The diodes clamp |V(p) - V(n)| at vrec + drop. Each flip is ideal and instantaneous, `lag` after every
    zero crossing, which stands for the sequencer's wait of 16 quiet cycles and its synchronizers. The
    flying capacitors start empty.
    """
    omega = 2 * math.pi * FREQUENCY
    amplitude = drive_amplitude()
    clamp = vrec + drop
    current = v_cm = v_peh = 0.0
    flying = [0.0] * STAGES
    pending_flip, last_sign, conducted_p = None, 0, False
    recent, crossing = [], None
    t, end = 0.0, cycles / FREQUENCY
    while t < end or crossing is None:
        # Semi-implicit Euler; 1 us is far below the 10 ms period.
        source = amplitude * math.sin(omega * t)
        current += (source - R_M * current - v_cm - v_peh) / L_M * step
        v_cm += current / C_M * step
        conducting = (v_peh >= clamp and current > 0) or (v_peh <= -clamp and current < 0)
        if not conducting:
            v_peh = max(-clamp, min(clamp, v_peh + current / C_PEH * step))
        conducted_p = conducted_p or (conducting and current > 0)

        sign = 1 if current > 0 else -1
        if last_sign and sign != last_sign:
            pending_flip = t + lag
            if t >= end and sign < 0 and conducted_p:
                crossing = t
        if sign < 0 and last_sign > 0:
            conducted_p = False
        last_sign = sign
        if pending_flip is not None and t >= pending_flip:
            v_peh, flying = flip(v_peh, flying)
            pending_flip = None

        if t >= end - 1 / FREQUENCY:
            recent.append(State(t, current, v_cm, v_peh, list(flying), (omega * t) % (2 * math.pi)))
        t += step
        if t > end + 3 / FREQUENCY:
            raise RuntimeError(f"no conduction at vrec = {vrec} V: the transducer never reaches the clamp")
    state = min(recent, key=lambda one: abs(one.time - (crossing - lead)))
    return state, crossing - state.time


def open_circuit_state(to_peak, open_circuit=OPEN_CIRCUIT_V, frequency=FREQUENCY):
    """Sinusoidal steady state with no conduction, `to_peak` before a positive peak of V(p) - V(n).

    The drive is amplitude * sin(omega t + phase) and t = 0 is the returned state. Phasors of sin:
    I = S / (Z_branch + Z_peh), V_peh = I Z_peh, V_cm = I / (j omega C_m).
    """
    omega = 2 * math.pi * frequency
    amplitude = drive_amplitude(open_circuit, frequency)
    branch = complex(R_M, omega * L_M - 1 / (omega * C_M))
    peh = complex(0, -1 / (omega * C_PEH))
    admittance = 1 / (branch + peh)
    gain = admittance * peh
    # V_peh(t) = |gain| amplitude sin(omega t + phase + arg gain) peaks at t = to_peak.
    phase = math.pi / 2 - omega * to_peak - math.atan2(gain.imag, gain.real)

    def at_zero(phasor):
        return abs(phasor) * amplitude * math.sin(phase + math.atan2(phasor.imag, phasor.real))

    return State(0.0, at_zero(admittance), at_zero(admittance / complex(0, omega * C_M)), at_zero(gain),
                 [0.0] * STAGES, phase % (2 * math.pi))


def start_presets_file(to_peak=1e-3):
    """ngspice .param lines for the start bench: open circuit, flying capacitors empty."""
    state = open_circuit_state(to_peak)
    return "\n".join([
        "* generated by python3 -m solflip.transducer --start (open-circuit steady state); do not edit",
        f".param amp = {drive_amplitude():.6g}",
        f".param phase_deg = {math.degrees(state.drive_phase):.6g}",
        f".param im0 = {state.current:.6g}",
        f".param vcm0 = {state.v_cm:.6g}",
        f".param vpeh0 = {state.v_peh:.6g}",
        f".param t_peak = {to_peak:g}",
    ]) + "\n"


CORNER_SUPPLIES = (1.2, 1.5, 1.8)


def presets_file(supplies=CORNER_SUPPLIES, lead=0.5e-3):
    """ngspice .param lines that preset the window bench at each corner's vrec, chosen by vdd."""
    amplitude = drive_amplitude()
    rows = {}
    for vrec in supplies:
        state, to_crossing = steady_state(vrec, lead=lead)
        rows[vrec] = {
            "phase_deg": math.degrees(state.drive_phase),
            "im0": state.current,
            "vpeh0": state.v_peh,
            "vcm0": state.v_cm,
            **{f"vfly{k + 1}": value for k, value in enumerate(state.flying)},
            "t_zero": to_crossing,
        }
    lines = ["* generated by python3 -m solflip.transducer (ideal-switch steady state of the loaded transducer); do not edit",
             f".param amp = {amplitude:.6g}"]
    for name in rows[supplies[0]]:
        choice = f"{rows[supplies[-1]][name]:.6g}"
        for low, high in reversed(list(zip(supplies, supplies[1:]))):
            choice = f"(vdd < {(low + high) / 2:g} ? {rows[low][name]:.6g} : {choice})"
        lines.append(f".param {name} = {{{choice}}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    parser.add_argument("--start", action="store_true", help="open-circuit presets of the start bench")
    options = parser.parse_args()
    options.output.write_text(start_presets_file() if options.start else presets_file())


if __name__ == "__main__":
    main()
