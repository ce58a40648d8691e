import subprocess
from pathlib import Path

import pytest

from solflip import model

CASES = Path(__file__).parent / "cases"
C_PEH = 100e-9
C_FLY = 100e-9


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.fixture(scope="module")
def share_harness(tmp_path_factory):
    target = tmp_path_factory.mktemp("share") / "share.vvp"
    sources = [CASES / "share_tb.sv", model.ROOT / "model/solflip_model.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in sources], check=True)
    return target


def run(executable, *arguments):
    return subprocess.run(["vvp", "-n", str(executable)] + list(arguments), capture_output=True, text=True)


# three-capacitor share

@pytest.mark.parametrize("v_peh, v_c1, v_c2", [(1.2, 0.5, 0.2), (0.3, 1.1, -0.6), (-0.9, 0.05, 0.7)])
def test_three_capacitor_share_is_total_charge_over_total_capacitance(share_harness, v_peh, v_c1, v_c2):
    result = run(share_harness, f"+params={CASES / 'model_ideal.params'}", "+vrec=1.5", "+v_oc=0", f"+v_peh0={v_peh}",
                 f"+v_c10={v_c1}", f"+v_c20={v_c2}")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model.read_figures(result.stdout)
    # C2 is joined reversed, so its charge enters p - n with a minus sign. The motional branch moves a
    # little charge into C_peh during the share, which the model reports.
    charges = [C_PEH * v_peh, C_FLY * v_c1, -C_FLY * v_c2, figures["q_motional"]]
    expected = sum(charges) / (C_PEH + 2 * C_FLY)
    assert figures["v_peh"] == pytest.approx(expected, abs=1e-6)
    assert figures["v_c1"] == pytest.approx(expected, abs=1e-6)
    assert figures["v_c2"] == pytest.approx(-expected, abs=1e-6)
    # A swapped sign on C2's charge, or a factor of 2, would land tens of mV away.
    swapped = (C_PEH * v_peh + C_FLY * v_c1 + C_FLY * v_c2 + figures["q_motional"]) / (C_PEH + 2 * C_FLY)
    assert abs(figures["v_peh"] - swapped) > 0.05
    assert abs(figures["v_peh"] - 2 * expected) > 0.05


# steady state with nearly ideal blocks

def test_ideal_blocks_reach_the_four_stage_steady_state(harness):
    result = run(harness, f"+params={CASES / 'model_ideal.params'}", "+vrec=1.5", "+mode=1", "+measure_periods=2")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model.read_figures(result.stdout)
    before = figures["v_before_v"]
    # After a flip the capacitors hold 2/3, 1/2, 1/3 and 1/6 of V_before, as with ideal instant shares.
    held = [figures[f"v_fly{k}_v"] / before for k in range(1, 5)]
    assert held == pytest.approx([2 / 3, 1 / 2, 1 / 3, 1 / 6], abs=0.01)
    assert figures["p_net_uw"] > 0


def test_switch_only_flip_shorts_to_zero(harness):
    result = run(harness, f"+params={CASES / 'model_ideal.params'}", "+vrec=1.5", "+mode=0", "+measure_periods=2")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = model.read_figures(result.stdout)
    assert figures["flip_eff_net_pct"] < 1.0
    assert all(figures[f"v_fly{k}_v"] == 0 for k in range(1, 5))


# missing or garbled input

@pytest.mark.parametrize("case", ["model_missing.params", "model_garbled.params", "model_trailing.params",
                                  "model_twice.params", "no_such_file.params"])
def test_bad_parameter_file_stops_the_model(harness, case):
    result = run(harness, f"+params={CASES / case}", "+vrec=1.5")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert "p_net_uw" not in result.stdout


def test_flip_only_run_needs_no_power_figures(harness, tmp_path):
    # The same file stops a full run, and a flip-only run prints no power it could not compute.
    params = CASES / "model_flip_only.params"
    assert run(harness, f"+params={params}", "+vrec=1.5").returncode != 0
    figures = model.run_model(harness, params, tmp_path / "run.log", vrec=1.5, flips_only=1, measure_periods=1)
    assert figures["flip_eff_pct"] > 60 and "p_net_uw" not in figures
    assert run(harness, f"+params={params}", "+vrec0=1.5", "+flips_only").returncode != 0


def test_model_without_parameter_file_stops(harness):
    result = run(harness, "+vrec=1.5")
    assert result.returncode != 0 and "no +params" in result.stdout + result.stderr


def test_run_model_raises_on_a_failed_run(harness, tmp_path):
    with pytest.raises(model.ModelError):
        model.run_model(harness, CASES / "model_missing.params", tmp_path / "run.log", vrec=1.5)


@pytest.mark.parametrize("text", ["p_ratio = abc", "p_ratio = nan", "p_ratio = inf"])
def test_garbled_figure_is_an_error(text):
    with pytest.raises(model.ModelError):
        model.read_figures(f"flips = 4\n{text}\n")


def test_missing_figure_is_an_error():
    with pytest.raises(model.ModelError):
        model.require({"f_khz": 125.0}, ["f_khz", "drop_mv"], "clock")


# parameters from block runs, and the worst-case picks

def block_figures(**changes):
    figures = {
        "loops": {**{f"r_share{k}_ohm": 20.0 + k for k in range(1, 5)},
                  **{f"r_return{k}_ohm": 30.0 + k for k in range(1, 5)}, "r_short_ohm": 26.0, "leak_max_na": 0.4},
        "clock": {"f_khz": 123.4},
        "diode": {"drop_mv": 20.8, "cond_lead_us": -54.5, "q_rev_nc": 0.014},
        "offset": {"offset_mv": 12.5},
        "regulator": {"vrec_zero_v": 1.4998, "vrec_full_v": 1.5063},
        "idle": {"i_na": 242.8},
    }
    for block, values in changes.items():
        figures[block].update(values)
    return figures


def test_parameters_keep_each_loop_and_polarity_apart():
    values = model.parameters(block_figures())
    assert [values[f"r_share{k}_ohm"] for k in range(1, 5)] == [21.0, 22.0, 23.0, 24.0]
    assert [values[f"r_return{k}_ohm"] for k in range(1, 5)] == [31.0, 32.0, 33.0, 34.0]
    assert values["cond_delay_us"] == pytest.approx(54.5)
    assert values["r_reg_ohm"] == pytest.approx(0.0065 / 60e-6)
    assert values["vreg_v"] == pytest.approx(1.4998)


def test_parameters_refuse_a_cond_that_falls_ahead_of_the_zero():
    with pytest.raises(model.ModelError):
        model.parameters(block_figures(diode={"cond_lead_us": 12.0}))


def test_parameters_without_the_supply_runs_leave_the_power_figures_out():
    figures = block_figures()
    del figures["idle"], figures["regulator"]
    values = model.parameters(figures)
    assert "i_idle_na" not in values and "r_reg_ohm" not in values and values["f_khz"] == 123.4


def test_parameters_refuse_a_missing_block_figure():
    figures = block_figures()
    del figures["loops"]["r_short_ohm"]
    with pytest.raises(model.ModelError):
        model.parameters(figures)


@pytest.mark.parametrize("model_pct, transistors_pct", [(67.26, 66.99), (66.99, 67.26), (60.0, 64.5), (64.5, 60.0)])
def test_error_is_the_distance_in_either_order(model_pct, transistors_pct):
    assert model.error_pp(model_pct, transistors_pct) == pytest.approx(abs(model_pct - transistors_pct))
    assert model.error_pp(model_pct, transistors_pct) == model.error_pp(transistors_pct, model_pct)
