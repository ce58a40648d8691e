import math
from pathlib import Path

import numpy as np
import pytest

from solflip import measure, transducer, waveforms
from solflip.waveforms import WaveformError

CASES = Path(__file__).parent / "cases"


# two-capacitor share

@pytest.mark.parametrize("v1, c1, v2, c2", [(1.5, 100e-9, 0.25, 100e-9), (1.2, 100e-9, -0.4, 47e-9), (0.3, 22e-9, 1.8, 100e-9)])
def test_share_is_total_charge_over_total_capacitance(v1, c1, v2, c2):
    expected = (c1 * v1 + c2 * v2) / (c1 + c2)
    assert transducer.share(v1, c1, v2, c2) == pytest.approx(expected, rel=1e-12)
    # A swapped sign on the second charge or a lost factor of 2 would both land far away.
    assert abs(transducer.share(v1, c1, v2, c2) - (c1 * v1 - c2 * v2) / (c1 + c2)) > 0.05
    assert abs(transducer.share(v1, c1, v2, c2) - 2 * expected) > 0.05


def test_charge_integrated_over_a_share_matches_the_final_voltage():
    # 100 nF at 1.5 V meets 47 nF at 0.2 V through 80 Ohm.
    v1, c1, v2, c2, resistance = 1.5, 100e-9, 0.2, 47e-9, 80.0
    tau = resistance * c1 * c2 / (c1 + c2)
    time = np.linspace(0, 20 * tau, 20001)
    current = (v1 - v2) / resistance * np.exp(-time / tau)
    moved = waveforms.integral(time, current, 0.0, float(time[-1]))
    final = (c1 * v1 + c2 * v2) / (c1 + c2)
    assert moved == pytest.approx(c1 * (v1 - final), rel=1e-3)
    assert v1 - moved / c1 == pytest.approx(final, abs=1e-4)
    assert v2 + moved / c2 == pytest.approx(final, abs=1e-4)


def test_ideal_flip_reaches_the_four_stage_steady_state():
    flying = [0.0] * 4
    for _ in range(200):
        after, flying = transducer.flip(1.5, flying)
    assert -after / 1.5 == pytest.approx(4 / 6, abs=1e-6)
    assert [value / 1.5 for value in flying] == pytest.approx([2 / 3, 1 / 2, 1 / 3, 1 / 6], abs=1e-6)
    negative, mirrored = transducer.flip(-1.5, flying)
    assert negative == pytest.approx(1.0, abs=1e-6) and mirrored == pytest.approx(flying, abs=1e-6)


def test_negative_integral_counts_only_reverse_charge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([2.0, -2.0, -2.0, 2.0])
    # Triangles of -0.5 beside each crossing and a 1 s plateau of -2: 3 in all.
    assert waveforms.negative_integral(time, current, 0.0, 3.0) == pytest.approx(3.0)
    assert waveforms.integral(time, current, 0.0, 3.0) == pytest.approx(-2.0)


# worst-case picks

def synthetic_window(reverse_p, reverse_n):
    """A window with no flip: the motional current crosses zero at 0.5 ms, and each diode carries one
    reverse pulse of the given charge (C) inside the 2 ms after it."""
    time = np.linspace(0, 4e-3, 4001)
    data = {"time": time, "v(p)": np.full_like(time, 1.5), "v(n)": np.zeros_like(time),
            "v(vrec)": np.full_like(time, 1.5), "i(vcl)": np.zeros_like(time),
            "i(vmotional)": 15e-6 * np.cos(2 * math.pi * 100 * time + math.pi / 2 - 2 * math.pi * 100 * 0.5e-3),
            "v(xcore.hold_sw)": np.zeros_like(time), "v(clk)": np.zeros_like(time)}
    for index in range(17):
        data[f"v(xcore.sw{index})"] = np.zeros_like(time)
    for name, charge, centre in (("i_adp", reverse_p, 1.0e-3), ("i_adn", reverse_n, 1.5e-3)):
        pulse = np.zeros_like(time)
        pulse[(time >= centre) & (time < centre + 100e-6)] = -charge / 100e-6
        data[name] = pulse
    return data


@pytest.mark.parametrize("reverse_p, reverse_n", [(2.5e-9, 0.7e-9), (0.7e-9, 2.5e-9)])
def test_reverse_charge_is_the_larger_of_the_two_diodes(reverse_p, reverse_n):
    figures = measure.window(synthetic_window(reverse_p, reverse_n), vdd=1.5)
    assert figures["q_rev_nc"] == pytest.approx(2.5, rel=0.02)
    assert figures["q_rev_p_nc"] == pytest.approx(reverse_p * 1e9, rel=0.02)
    assert figures["q_rev_n_nc"] == pytest.approx(reverse_n * 1e9, rel=0.02)
    assert figures["works"] == 0


@pytest.mark.parametrize("figures, worst", [({"a": 41.0, "b": 73.5}, ("b", 73.5)), ({"a": 73.5, "b": 41.0}, ("a", 73.5))])
def test_worst_picks_the_largest_in_either_order(figures, worst):
    assert waveforms.worst(figures) == worst
    assert waveforms.worst(figures, larger_is_worse=False)[1] == 41.0


def test_overlaps_count_separate_stretches_of_two_pairs():
    time = np.linspace(0, 10, 11)
    switches = {index: np.zeros_like(time) for index in range(17)}
    switches[1][2:5] = switches[2][2:5] = 1.5   # C1 share
    switches[5][4:7] = 1.5                      # C2 share, one sample with C1
    switches[0][8:10] = switches[3][9:10] = 1.5  # short meets C1 return
    assert measure.overlaps(time, switches, 0.75) == 2
    switches[5][4] = 0
    switches[3][9] = 0
    assert measure.overlaps(time, switches, 0.75) == 0


# missing or garbled input

@pytest.mark.parametrize("case", ["empty.txt", "header_only.txt", "ragged.txt", "not_finite.txt", "not_a_number.txt",
                                  "time_backwards.txt", "absent.txt"])
def test_garbled_waveforms_are_refused(case):
    with pytest.raises(WaveformError):
        waveforms.read(CASES / case)


def test_a_missing_column_is_refused(tmp_path):
    path = tmp_path / "window.txt"
    path.write_text("time v(p)\n0 1\n1e-6 1\n2e-6 1\n")
    with pytest.raises(WaveformError, match="no column"):
        waveforms.read(path, ["v(p)", "v(n)"])


def test_the_command_fails_without_a_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    (tmp_path / "window.txt").write_text((CASES / "ragged.txt").read_text())
    assert measure.main(["measure", "window", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out
    assert measure.main(["measure", "window", str(tmp_path / "nothing")]) != 0
    assert measure.main(["measure", "nobench"]) != 0


def test_a_window_that_ends_early_is_refused():
    data = synthetic_window(1e-9, 1e-9)
    short = {name: values[:1500] for name, values in data.items()}
    with pytest.raises(WaveformError, match="short of"):
        measure.window(short, vdd=1.5)
