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


def test_binned_reverse_charge_nets_each_bin():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    current = np.array([2.0, -2.0, -2.0, 2.0])
    # 0.5 s bins split at the zero crossings and keep every negative triangle: 0.5 + 1 + 1 + 0.5 = 3.
    # 1 s bins net each triangle against its positive twin, leaving the middle -2.
    assert waveforms.negative_charge_binned(time, current, 0.0, 3.0, 0.5) == pytest.approx(3.0)
    assert waveforms.negative_charge_binned(time, current, 0.0, 3.0, 1.0) == pytest.approx(2.0)
    assert waveforms.integral(time, current, 0.0, 3.0) == pytest.approx(-2.0)


def test_binned_reverse_charge_ignores_point_to_point_ringing():
    # 2 uA of ringing that alternates sign each 0.5 us step nets to zero; a 100 us reverse pulse of
    # 1.5 nC on top of it is counted whole. The plain negative part would add about 1 nC of ringing.
    time = np.arange(0, 2e-3 + 1e-9, 0.5e-6)
    ringing = 2e-6 * np.where(np.arange(len(time)) % 2, 1.0, -1.0)
    assert waveforms.negative_charge_binned(time, ringing, 0.0, 2e-3, 10e-6) == pytest.approx(0.0, abs=1e-12)
    assert -np.sum(np.minimum(ringing, 0)) * 0.5e-6 > 0.5e-9
    pulse = np.where((time >= 0.5e-3) & (time < 0.6e-3), -15e-6, 0.0)
    assert waveforms.negative_charge_binned(time, ringing + pulse, 0.0, 2e-3, 10e-6) == pytest.approx(1.5e-9, rel=0.02)
    # forward charge is never counted
    assert waveforms.negative_charge_binned(time, -pulse, 0.0, 2e-3, 10e-6) == 0.0


# worst-case picks

def square_clock(time, frequency, vdd=1.5):
    return vdd * (np.sin(2 * math.pi * frequency * time) > 0)


def synthetic_window(reverse_p, reverse_n):
    """A window with no flip: the motional current crosses zero at 0.5 ms, and each diode carries one
    reverse pulse of the given charge (C) inside the 2 ms after it."""
    time = np.linspace(0, 4e-3, 4001)
    data = {"time": time, "v(p)": np.full_like(time, 1.5), "v(n)": np.zeros_like(time),
            "v(vrec)": np.full_like(time, 1.5), "i(vcl)": np.zeros_like(time), "i_reg": np.full_like(time, 4e-6),
            "i(vmotional)": 15e-6 * np.cos(2 * math.pi * 100 * time + math.pi / 2 - 2 * math.pi * 100 * 0.5e-3),
            "v(xcore.hold_sw)": np.zeros_like(time), "v(clk)": square_clock(time, 125e3),
            "v(cond_p)": np.zeros_like(time), "v(cond_n)": np.zeros_like(time)}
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


def test_regulator_charge_is_taken_over_the_whole_run():
    figures = measure.window(synthetic_window(0.0, 0.0), vdd=1.5)
    assert figures["q_reg_nc"] == pytest.approx(16.0, rel=0.01)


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


# flip efficiency net of the motional charge

def test_net_flip_efficiency_takes_the_motional_charge_off_v_after():
    # 1.5 V flipped to -1.0 V while 3 nC left p: 66.67 % as measured, and -0.97 V, 64.67 %, from the
    # network alone. A swapped sign would give 68.67 %, a factor of 2 62.67 %.
    measured, net = measure.flip_efficiency(1.5, -1.0, -3e-9)
    assert measured == pytest.approx(66.667, abs=1e-3)
    assert net == pytest.approx(64.667, abs=1e-3)
    # The same flip the other way round: n was high and 3 nC flowed into p.
    assert measure.flip_efficiency(-1.5, 1.0, 3e-9) == pytest.approx((66.667, 64.667), abs=1e-3)


def test_window_prints_both_flip_efficiencies():
    time = np.linspace(0, 4e-3, 40001)
    data = synthetic_window(0.0, 0.0)
    data = {name: np.interp(time, data["time"], values) for name, values in data.items()}
    data["time"] = time
    flip = (time >= 1.0e-3) & (time < 1.3e-3)
    data["v(xcore.hold_sw)"] = np.where(flip, 1.5, 0.0)
    data["v(p)"] = np.where(time < 1.0e-3, 1.5, np.where(time < 1.3e-3, 1.5 - (time - 1.0e-3) / 0.3e-3 * 2.5, 0.0))
    data["v(n)"] = np.where(time < 1.3e-3, 0.0, 1.0)
    # -10 uA for the whole 300 us flip: 3 nC out of p
    data["i(vmotional)"] = np.where(time < 0.5e-3, 10e-6, -10e-6)
    figures = measure.window(data, vdd=1.5)
    assert figures["flip_eff_pct"] == pytest.approx(66.67, abs=0.05)
    assert figures["flip_eff_net_pct"] == pytest.approx(64.67, abs=0.05)


def one_flip_window(stop):
    """The flip of test_window_prints_both_flip_efficiencies from 1.0 to 1.3 ms, on a run that stops at stop,
    with a reverse pulse of 0.8 nC through the n-side diode at 1.35 ms."""
    time = np.linspace(0, stop, int(round(stop / 1e-7)) + 1)
    data = synthetic_window(0.0, 0.0)
    data = {name: np.interp(time, data["time"], values) for name, values in data.items()}
    data["time"] = time
    data["v(xcore.hold_sw)"] = np.where((time >= 1.0e-3) & (time < 1.3e-3), 1.5, 0.0)
    data["v(p)"] = np.where(time < 1.0e-3, 1.5, np.where(time < 1.3e-3, 1.5 - (time - 1.0e-3) / 0.3e-3 * 2.5, 0.0))
    data["v(n)"] = np.where(time < 1.3e-3, 0.0, 1.0)
    data["i(vmotional)"] = np.where(time < 0.5e-3, 10e-6, -10e-6)
    data["i_adn"] = np.where((time >= 1.35e-3) & (time < 1.45e-3), -8e-6, 0.0)
    return data


def test_flip_alone_takes_the_flip_and_the_reverse_charge_to_the_end():
    figures = measure.flip_alone(one_flip_window(1.8e-3), vdd=1.5)
    assert figures["flip_eff_pct"] == pytest.approx(66.67, abs=0.05)
    assert figures["run_after_flip_us"] == pytest.approx(500, abs=0.5)
    assert figures["trigger_lag_us"] == pytest.approx(500, abs=0.5)
    assert figures["q_rev_nc"] == pytest.approx(0.8, rel=0.02)
    assert "works" not in figures and "q_cl_nc" not in figures


def test_flip_alone_refuses_a_run_that_ends_inside_the_flip():
    with pytest.raises(WaveformError, match="still running"):
        measure.flip_alone(one_flip_window(1.2e-3), vdd=1.5)


# idle triggers

@pytest.mark.parametrize("conducting, count", [
    ([(0.1, 0.4)], 1),              # conduction before the first flip only: the second is idle
    ([(0.1, 0.4), (1.2, 1.5)], 0),  # conduction before each flip
    ([(1.2, 1.5)], 1),              # the first flip had none before it
    ([], 2),
])
def test_idle_triggers_count_flips_with_no_conduction_since_the_last(conducting, count):
    flips = [(0.5, 0.8), (2.0, 2.3)]
    assert measure.idle_triggers(flips, conducting) == count
    # a conduction inside a flip does not count for the next one
    assert measure.idle_triggers(flips, [(0.1, 0.4), (0.6, 0.7)]) == 1


# clock runts

def test_clean_clock_has_no_runts():
    time = np.arange(0, 4.2e-3, 20e-9)
    assert measure.ro({"time": time, "v(clkb)": square_clock(time, 125e3)}, 1.5)["runts"] == 0


@pytest.mark.parametrize("level, short, partial", [(0.0, 1, 0), (0.6, 1, 1), (1.0, 0, 1)])
def test_a_dip_in_the_high_phase_is_a_runt(level, short, partial):
    # A dip of 0.2 us in the high half at 1.5 V: to 0 V (a full extra edge), to 0.6 V (crosses mid-rail,
    # stays short of the low quarter) and to 1.0 V (stays above mid-rail but leaves the high quarter).
    time = np.arange(0, 4.2e-3, 20e-9)
    clock = square_clock(time, 125e3)
    dip = (time > 2.0e-3 + 1.5e-6) & (time < 2.0e-3 + 1.7e-6)
    clock[dip] = level
    figures = measure.ro({"time": time, "v(clkb)": clock}, 1.5)
    assert (figures["short_phases"], figures["partial_pulses"]) == (short, partial)
    assert figures["f_median_khz"] == pytest.approx(125, rel=1e-3)


def test_a_pulse_just_after_a_fall_is_a_runt():
    # 0.1 us after a falling edge the clock goes high again for 0.06 us, as the whole-IP window showed:
    # the periods between rising edges stay above a quarter of the median, the two short phases do not.
    time = np.arange(0, 4.2e-3, 10e-9)
    clock = square_clock(time, 125e3)
    fall = 2.0e-3 + 4e-6
    assert clock[np.searchsorted(time, fall - 1e-7)] > 1.4 and clock[np.searchsorted(time, fall + 5e-8)] < 0.1
    clock[(time > fall + 1e-7) & (time < fall + 1.6e-7)] = 1.5
    assert measure.ro({"time": time, "v(clkb)": clock}, 1.5)["short_phases"] == 2


def test_the_supply_ramp_is_not_counted():
    # a 0.05 us phase at 9.6 us, while the supplies ramp, as the mismatch samples showed
    time = np.arange(0, 4.2e-3, 10e-9)
    clock = square_clock(time, 125e3)
    clock[(time > 9.6e-6) & (time < 9.65e-6)] = 0.0
    assert measure.ro({"time": time, "v(clkb)": clock}, 1.5)["runts"] == 0


def test_too_few_clock_cycles_are_refused():
    time = np.arange(0, 1e-3, 20e-9)
    with pytest.raises(WaveformError, match="fewer than 500"):
        measure.ro({"time": time, "v(clkb)": square_clock(time, 125e3)}, 1.5)


# start from the open-circuit state

def synthetic_start(flip_at=1.2e-3, onset_at=3.4e-3, second_flip=None):
    time = np.linspace(0, 5e-3, 5001)
    v_pn = np.where(time < flip_at, 1.5 * np.cos(2 * math.pi * 100 * (time - 1e-3)), -0.5 - (time - flip_at) * 500)
    v_pn = np.maximum(v_pn, -1.815)
    hold = np.where((time >= flip_at) & (time < flip_at + 0.3e-3), 1.8, 0.0)
    if second_flip:
        hold[(time >= second_flip) & (time < second_flip + 0.3e-3)] = 1.8
    forward = np.where(time >= onset_at, 30e-6, 0.0)
    return {"time": time, "v(p)": np.maximum(v_pn, 0), "v(n)": np.maximum(-v_pn, 0), "v(vrec)": np.full_like(time, 1.8),
            "i(vcl)": forward, "i_adp": np.zeros_like(time), "i_adn": forward, "v(xcore.hold_sw)": hold,
            "v(clk)": square_clock(time, 125e3, 1.8)}


def test_start_reports_the_first_flip_and_the_conduction_after_it():
    figures = measure.idle_start(synthetic_start(), vdd=1.8)
    assert figures["first_flip_ms"] == pytest.approx(1.2, abs=0.002)
    assert figures["flip_after_peak_us"] == pytest.approx(200, abs=2)
    assert figures["onset_ms"] == pytest.approx(3.4, abs=0.01)
    assert figures["works"] == 1


def test_start_without_a_flip_prints_no_flip_time():
    data = synthetic_start()
    data["v(xcore.hold_sw)"] = np.zeros_like(data["time"])
    figures = measure.idle_start(data, vdd=1.8)
    assert figures["works"] == 0 and "first_flip_ms" not in figures


def test_a_second_flip_before_conduction_is_not_a_start():
    figures = measure.idle_start(synthetic_start(second_flip=2.5e-3), vdd=1.8)
    assert figures["flips_before_onset"] == 2 and figures["works"] == 0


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
