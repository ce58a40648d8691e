"""Net charge into C_L within 2 ms of the zero crossing, loaded Van Dyke transducer, ideal diodes and switches.

Run as `python3 -m solflip.ideal_charge [CASES]`. A cases file holds one case a line: name, flying
capacitors, wait cycles, cycles a phase (0 for the whole flip at one instant after the wait) and clock in kHz.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .transducer import C_FLY, C_M, C_PEH, FREQUENCY, L_M, R_M, drive_amplitude, flip, open_circuit_state, share

VREC_V = 1.2
R_LOAD = 100e3
C_LOAD = 10e-6
WINDOW_S = 2e-3
OMEGA = 2 * math.pi * FREQUENCY
# Each step is exact for the linear network, so the step only sets how closely a diode's turn-on is found.
MAX_STEP_S = 4e-6
SETTLED_C = 0.1e-12
SETTLED_V = 1e-6
HALF_PERIODS_MAX = 400


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    capacitors: int
    wait_cycles: int
    phase_cycles: int
    clock_hz: float

    def flip_end_s(self):
        """From the zero crossing to the end of the flip."""
        return (self.wait_cycles + (2 * self.capacitors + 1) * self.phase_cycles) / self.clock_hz


CASES = [
    Case("instant_4", 4, 0, 0, 125e3),
    Case("flip_4", 4, 0, 4, 125e3),
    Case("wait_flip_4", 4, 16, 4, 125e3),
    Case("wait8_flip_4", 4, 8, 4, 125e3),
    Case("wait8_200k_4", 4, 8, 4, 200e3),
    Case("instant_8", 8, 0, 0, 125e3),
    Case("flip_8", 8, 0, 4, 125e3),
    Case("wait_flip_8", 8, 16, 4, 125e3),
]


def read_cases(path):
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            name, capacitors, wait, phase, clock_khz = fields
            case = Case(name, int(capacitors), int(wait), int(phase), float(clock_khz) * 1e3)
        except ValueError:
            raise CaseError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if min(case.capacitors, case.wait_cycles, case.phase_cycles) < 0 or not 0 < case.clock_hz < math.inf:
            raise CaseError(f"{path}:{number}: counts must not be negative, and the clock must be above zero")
        cases.append(case)
    if not cases:
        raise CaseError(f"{path}: no case")
    return cases


# transducer network

def system(capacitance, amplitude):
    """d/dt of (i, v_cm, v_peh, q, sin wt, cos wt); v_peh is pinned when capacitance is None."""
    node = 0.0 if capacitance is None else 1 / capacitance
    return [
        [-R_M / L_M, -1 / L_M, -1 / L_M, 0, amplitude / L_M, 0],  # L di/dt = A sin wt - R i - v_cm - v_peh
        [1 / C_M, 0, 0, 0, 0, 0],                                 # C_m dv_cm/dt = i
        [node, 0, 0, 0, 0, 0],                                    # C dv_peh/dt = i
        [1, 0, 0, 0, 0, 0],                                       # dq/dt = i
        [0, 0, 0, 0, 0, OMEGA],
        [0, 0, 0, 0, -OMEGA, 0],
    ]


def transition(matrix, step, terms=14):
    """exp(A h) from its power series, which converges in a few terms for steps of microseconds."""
    size = len(matrix)
    result = [[float(row == column) for column in range(size)] for row in range(size)]
    term = [row[:] for row in result]
    for order in range(1, terms):
        term = [[sum(term[row][k] * matrix[k][column] for k in range(size)) * step / order
                 for column in range(size)] for row in range(size)]
        result = [[result[row][column] + term[row][column] for column in range(size)] for row in range(size)]
    return result


@dataclass
class Harvester:
    """The transducer, C_peh and its flying capacitors, and vrec, held or on C_L with R_L (inf for open)."""
    amplitude: float
    vrec: float
    r_load: float = R_LOAD
    c_load: float = None
    t: float = 0.0
    current: float = 0.0
    v_cm: float = 0.0
    v_peh: float = 0.0
    charge: float = 0.0
    diode_charge: float = 0.0
    conducting: int = 0
    flying: list = field(default_factory=list)
    matrices: dict = field(default_factory=dict, repr=False)

    def step(self, duration, capacitance):
        key = (capacitance, round(duration, 15))
        if key not in self.matrices:
            self.matrices[key] = transition(system(capacitance, self.amplitude), duration)
        state = (self.current, self.v_cm, self.v_peh, self.charge, math.sin(OMEGA * self.t), math.cos(OMEGA * self.t))
        self.current, self.v_cm, self.v_peh, self.charge = (
            sum(a * x for a, x in zip(row, state)) for row in self.matrices[key][:4])
        self.t += duration

    def held_off(self, duration, capacitance=C_PEH):
        """Diodes off: the node alone, joined to a flying capacitor, or pinned at 0 V by the short."""
        steps = max(1, math.ceil(duration / MAX_STEP_S - 1e-9))
        for _ in range(steps):
            self.step(duration / steps, capacitance)
            if self.c_load:
                self.vrec *= math.exp(-duration / steps / (self.r_load * self.c_load))

    def live(self, duration):
        """One step with the diodes free; True when it ends at the zero crossing that ends a conduction."""
        if not self.conducting:
            self.held_off(duration)
            side = 1 if self.v_peh > 0 else -1
            if side * self.v_peh > self.vrec and side * self.current > 0:
                # the charge past the rail goes through the diode
                self.conducting = side
                self.deliver(C_PEH * (side * self.v_peh - self.vrec), 0.0)
            return False
        side = self.conducting
        saved = (self.t, self.current, self.v_cm, self.v_peh, self.charge)
        self.step(duration, None)
        crossed = side * self.current < 0
        if crossed:
            fraction = saved[1] / (saved[1] - self.current)
            self.t, self.current, self.v_cm, self.v_peh, self.charge = saved
            self.step(duration * fraction, None)
            self.conducting = 0
        self.deliver(side * (self.charge - saved[4]), self.t - saved[0])
        return crossed

    def deliver(self, charge, duration):
        """Diode charge into vrec. On C_L, C_peh follows vrec, so the two share the charge less the load's."""
        side = 1 if self.v_peh > 0 else -1
        if self.c_load:
            rise = (charge - self.vrec / self.r_load * duration) / (self.c_load + C_PEH)
            charge -= C_PEH * rise
            self.vrec += rise
        self.diode_charge += charge
        self.v_peh = side * self.vrec


def phased_flip(harvester, case, side):
    """Shares, short and returns, each closed for the middle cycles of its phase."""
    clock = 1 / case.clock_hz
    closed = (case.phase_cycles - 1) * clock
    order = [(k, 1) for k in range(case.capacitors)] + [(None, 0)] + [(k, -1) for k in reversed(range(case.capacitors))]
    for k, sense in order:
        harvester.held_off(clock / 2)
        if k is None:
            harvester.v_peh = 0.0
            harvester.held_off(closed, None)
        else:
            # a return joins ka to the low side, so C_peh meets the capacitor's voltage reversed
            level = share(side * harvester.v_peh, C_PEH, sense * harvester.flying[k], C_FLY)
            harvester.v_peh = side * level
            harvester.held_off(closed, C_PEH + C_FLY)
            harvester.flying[k] = sense * side * harvester.v_peh
        harvester.held_off(clock / 2)


def half_period(harvester, case):
    """From the zero crossing that ends one diode's conduction to the one that ends the other's."""
    side = 1 if harvester.v_peh > 0 else -1
    start, charge_start, diode_start, vrec_start = harvester.t, harvester.charge, harvester.diode_charge, harvester.vrec
    figures = {}

    harvester.held_off(case.wait_cycles / case.clock_hz)
    figures["v_before_v"] = side * harvester.v_peh
    if case.phase_cycles:
        phased_flip(harvester, case, side)
    else:
        harvester.v_peh, harvester.flying = flip(harvester.v_peh, harvester.flying)
    figures["v_after_v"] = -side * harvester.v_peh

    remaining = start + WINDOW_S - harvester.t
    steps = max(1, math.ceil(remaining / MAX_STEP_S))
    onset = None
    for _ in range(steps):
        if harvester.live(remaining / steps):
            raise CaseError(f"{case.name}: a conduction ends within the window")
        if onset is None and harvester.conducting:
            onset = harvester.t - start
    figures["q_diodes_nc"] = (harvester.diode_charge - diode_start) * 1e9
    if harvester.c_load:
        figures["q_cl_nc"] = harvester.c_load * (harvester.vrec - vrec_start) * 1e9
    else:
        figures["q_cl_nc"] = figures["q_diodes_nc"] - harvester.vrec / harvester.r_load * WINDOW_S * 1e9

    while not harvester.live(MAX_STEP_S):
        if onset is None and harvester.conducting:
            onset = harvester.t - start
        if harvester.t - start > 1 / FREQUENCY:
            raise CaseError(f"{case.name}: no conduction ends within a period of the crossing")
    figures["onset_ms"] = onset * 1e3
    figures["flip_eff_pct"] = 100 * figures["v_after_v"] / figures["v_before_v"]
    figures["q_motional_nc"] = side * (charge_start - harvester.charge) * 1e9
    figures["q_half_nc"] = (harvester.diode_charge - diode_start) * 1e9
    return figures


def settle(case, vrec=VREC_V):
    """The steady state with vrec held, at a zero crossing, and the figures of the half period before it."""
    count = case.capacitors
    if case.flip_end_s() >= WINDOW_S:
        raise CaseError(f"{case.name}: the flip ends after the {WINDOW_S * 1e3:g} ms window")
    # From the open-circuit swing, with the flying capacitors at the ideal flip's levels to settle sooner
    rest = open_circuit_state(to_peak=2.5e-3)
    harvester = Harvester(drive_amplitude(), vrec, t=rest.drive_phase / OMEGA, current=rest.current,
                          v_cm=rest.v_cm, v_peh=rest.v_peh,
                          flying=[(count - k) / (count + 2) * vrec for k in range(count)])
    start = harvester.t
    while not harvester.live(MAX_STEP_S):
        if harvester.t - start > 1 / FREQUENCY:
            raise CaseError(f"no conduction at vrec = {vrec:g} V")

    previous = None
    for _ in range(HALF_PERIODS_MAX):
        figures = half_period(harvester, case)
        if previous and abs(figures["q_cl_nc"] - previous["q_cl_nc"]) < SETTLED_C * 1e9 and \
                abs(figures["v_before_v"] - previous["v_before_v"]) < SETTLED_V and \
                abs(figures["v_after_v"] - previous["v_after_v"]) < SETTLED_V:
            return harvester, figures
        previous = figures
    raise CaseError(f"{case.name}: no steady state in {HALF_PERIODS_MAX} half periods")


def net_charge(case, vrec=VREC_V, r_load=R_LOAD, c_load=C_LOAD):
    """Figures of the 2 ms window after a crossing of the steady state, with vrec on C_L from the crossing
    on, as the window bench starts it."""
    harvester, _ = settle(case, vrec)
    harvester.r_load, harvester.c_load = r_load, c_load
    return half_period(harvester, case)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="?", type=Path, help="cases file (default: the built-in cases)")
    options = parser.parse_args(argv)
    try:
        cases = read_cases(options.cases) if options.cases else CASES
    except (OSError, CaseError) as error:
        sys.exit(f"ideal_charge: {error}")

    print(f"vrec {VREC_V:g} V, R_L {R_LOAD / 1e3:g} kOhm, C_L {C_LOAD * 1e6:g} uF, ideal diodes and switches")
    print(f"{'case':<14}{'caps':>5}{'flip_end_us':>13}{'flip_eff_pct':>14}{'onset_ms':>10}{'q_diodes_nc':>13}{'q_cl_nc':>9}")
    for case in cases:
        try:
            figures = net_charge(case)
        except CaseError as error:
            sys.exit(f"ideal_charge: {error}")
        print(f"{case.name:<14}{case.capacitors:>5}{case.flip_end_s() * 1e6:>13.0f}{figures['flip_eff_pct']:>14.2f}"
              f"{figures['onset_ms']:>10.2f}{figures['q_diodes_nc']:>13.2f}{figures['q_cl_nc']:>9.2f}")


if __name__ == "__main__":
    main()
