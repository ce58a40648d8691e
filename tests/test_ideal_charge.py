import math
import subprocess
import sys
from pathlib import Path

import pytest

from solflip import ideal_charge, transducer
from solflip.ideal_charge import Case, Harvester

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
INSTANT_4 = Case("instant_4", 4, 0, 0, 125e3)
WAIT_FLIP_4 = Case("wait_flip_4", 4, 16, 4, 125e3)


def at_rest_of_open_circuit():
    rest = transducer.open_circuit_state(to_peak=2.5e-3)
    return Harvester(transducer.drive_amplitude(), 10.0, t=rest.drive_phase / ideal_charge.OMEGA,
                     current=rest.current, v_cm=rest.v_cm, v_peh=rest.v_peh)


# the network against the phasor solution

def test_open_circuit_swing_repeats_at_its_amplitude():
    harvester = at_rest_of_open_circuit()
    start = (harvester.current, harvester.v_cm, harvester.v_peh)
    peak = 0.0
    for _ in range(1000):
        harvester.held_off(10e-6)
        peak = max(peak, abs(harvester.v_peh))
    assert peak == pytest.approx(transducer.OPEN_CIRCUIT_V, abs=1e-3)
    assert harvester.current == pytest.approx(start[0], abs=1e-9)
    assert harvester.v_cm == pytest.approx(start[1], abs=1e-6)
    assert harvester.v_peh == pytest.approx(start[2], abs=1e-6)


# phased flip against the ideal share

@pytest.mark.parametrize("count", [4, 8])
@pytest.mark.parametrize("side", [1, -1])
def test_flip_in_picoseconds_is_the_ideal_flip(count, side):
    # At 1 THz the motional branch moves no charge during the flip, so the phases must give the ideal flip.
    fast = Case("fast", count, 0, 4, 1e12)
    harvester = at_rest_of_open_circuit()
    harvester.v_peh, harvester.flying = side * 1.2, [0.0] * count
    ideal_charge.phased_flip(harvester, fast, side)
    expected, flying = transducer.flip(side * 1.2, [0.0] * count)
    assert harvester.v_peh == pytest.approx(expected, abs=1e-6)
    assert harvester.flying == pytest.approx(flying, abs=1e-6)

    # from the ideal flip's own levels, V_after is -N/(N+2) of V_before and the levels stay
    levels = [(count - k) / (count + 2) for k in range(count)]
    harvester.v_peh, harvester.flying = side * 1.0, list(levels)
    ideal_charge.phased_flip(harvester, fast, side)
    assert harvester.v_peh == pytest.approx(-side * count / (count + 2), abs=1e-6)
    assert harvester.flying == pytest.approx(levels, abs=1e-6)


# charge balance over a steady half period

@pytest.mark.parametrize("count", [0, 4])
def test_half_period_balances_the_motional_charge(count):
    # The node goes from +vrec to -N/(N+2) vrec at the flip and on to -vrec, and the diode takes the rest.
    _, figures = ideal_charge.settle(Case("instant", count, 0, 0, 125e3))
    flip_ratio = count / (count + 2)
    expected = figures["q_motional_nc"] - transducer.C_PEH * ideal_charge.VREC_V * (1 - flip_ratio) * 1e9
    assert figures["flip_eff_pct"] == pytest.approx(100 * flip_ratio, abs=1e-6)
    assert figures["q_half_nc"] == pytest.approx(expected, abs=1e-6)
    # vrec held at 1.2 V: the load takes exactly 24 nC in 2 ms
    assert figures["q_cl_nc"] == pytest.approx(figures["q_diodes_nc"] - 24.0, abs=1e-6)
    # with four capacitors the loaded motional current is about 58 uA at 1.2 V, so 2 I / omega a half period
    if count == 4:
        assert figures["q_motional_nc"] == pytest.approx(2 * 58e-6 / ideal_charge.OMEGA * 1e9, rel=0.05)


# net charge into C_L

def test_load_takes_its_24_nc_from_the_diodes_charge():
    open_load = ideal_charge.net_charge(INSTANT_4, r_load=math.inf)
    loaded = ideal_charge.net_charge(INSTANT_4)
    assert open_load["q_cl_nc"] == pytest.approx(open_load["q_diodes_nc"], abs=1e-6)
    assert loaded["q_cl_nc"] == pytest.approx(loaded["q_diodes_nc"] - 24.0, abs=0.1)


def test_four_capacitor_loaded_charge_is_negative():
    best = ideal_charge.net_charge(INSTANT_4)["q_cl_nc"]
    late = ideal_charge.net_charge(WAIT_FLIP_4)["q_cl_nc"]
    # figures of python3 -m solflip.ideal_charge; a swapped sign or a factor of 2 lands nanocoulombs away
    assert best == pytest.approx(-2.40, abs=0.1)
    assert late == pytest.approx(-3.84, abs=0.1)
    assert late < best < 0


# command and cases files

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "solflip.ideal_charge", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_each_case():
    result = command(CASES / "ideal_charge.cases")
    assert result.returncode == 0, result.stderr
    row = [line.split() for line in result.stdout.splitlines() if line.startswith("instant_4")]
    assert len(row) == 1
    assert float(row[0][-1]) == pytest.approx(-2.40, abs=0.1)


@pytest.mark.parametrize("case", ["ideal_charge_garbled.cases", "ideal_charge_short.cases",
                                  "ideal_charge_negative.cases", "ideal_charge_no_clock.cases", "empty.txt",
                                  "no_such_file.cases"])
def test_bad_cases_file_stops_with_no_figure(case):
    result = command(CASES / case)
    assert result.returncode != 0
    assert "ideal_charge:" in result.stderr
    assert "q_cl_nc" not in result.stdout
