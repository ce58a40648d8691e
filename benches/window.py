#!/usr/bin/env python3
"""Window bench: block runs and the model at the corner, then the whole IP in transistors through one flip,
preset from the model's steady state."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solflip import measure, model, waveforms  # noqa: E402

PRESETS = ["amp", "phase_deg", "im0", "vcm0", "vpeh0", "vfly1", "vfly2", "vfly3", "vfly4", "t_zero"]
LEAD_US = 500
ROW_PARAMETERS = ("rl", "vref_level")


def presets_file(figures):
    values = model.require(figures, [f"preset_{name}" for name in PRESETS], "model presets")
    lines = ["* written by benches/window.py from the model's steady state at this corner"]
    lines += [f".param {name} = {value:.9g}" for name, value in zip(PRESETS, values)]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = model.corner_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    # circuit parameters that a row may set with at = {...}
    load = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ROW_PARAMETERS if f"SIGNOFF_{name.upper()}" in os.environ}

    # block runs and the model with vrec held; the regulator's run feeds only the model's power balance
    blocks = model.block_runs(folder / "blocks", header, netlist, leave_out=("regulator",))
    values = model.parameters(blocks)
    params = folder / "model.params"
    model.write_parameters(params, values, "block runs at this corner for the flip alone, written by benches/window.py")
    executable = model.compile_model(folder / "model")
    settings = {"rl": load["rl"]} if "rl" in load else {}
    steady = model.run_model(executable, params, folder / "model.log", vrec=vdd, mode=1, preset_lead_us=LEAD_US,
                             flips_only=1, **settings)

    # transistors from the model's state
    model.run_deck("window", "benches/window.sp", folder, header, netlist,
                   local={"window_presets.inc": presets_file(steady)}, params=load)
    data = waveforms.read(folder / "window.txt", measure.WINDOW_COLUMNS)
    figures = measure.window(data, vdd)
    figures["model_flip_eff_pct"] = steady["flip_eff_pct"]
    figures["model_flip_eff_net_pct"] = steady["flip_eff_net_pct"]
    figures["model_q_cl_nc"] = steady["q_cl_2ms_nc"]
    # A window with no flip prints no comparison, so the agreement rows read no value and fail.
    if "flip_eff_pct" in figures:
        figures["model_error_pp"] = model.error_pp(steady["flip_eff_pct"], figures["flip_eff_pct"])
        figures["model_charge_error_nc"] = abs(steady["q_cl_2ms_nc"] - figures["q_cl_nc"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, waveforms.WaveformError) as error:
        sys.exit(f"window: {error}")
