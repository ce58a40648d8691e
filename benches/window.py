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


def presets_file(figures):
    values = model.require(figures, [f"preset_{name}" for name in PRESETS], "model presets")
    lines = ["* written by benches/window.py from the model's steady state at this corner"]
    lines += [f".param {name} = {value:.9g}" for name, value in zip(PRESETS, values)]
    return "\n".join(lines) + "\n"


def main():
    header, netlist, folder = model.corner_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs and the model, for the flip alone with vrec held
    blocks = model.block_runs(folder / "blocks", header, netlist, supply=False)
    values = model.parameters(blocks)
    params = folder / "model.params"
    model.write_parameters(params, values, "block runs at this corner for the flip alone, written by benches/window.py")
    executable = model.compile_model(folder / "model")
    steady = model.run_model(executable, params, folder / "model.log", vrec=vdd, mode=1, preset_lead_us=LEAD_US,
                             flips_only=1)

    # transistors from the model's state, at the load that the row sets
    load = {"rl": os.environ["SIGNOFF_RL"]} if "SIGNOFF_RL" in os.environ else {}
    model.run_deck("window", "benches/window.sp", folder, header, netlist,
                   local={"window_presets.inc": presets_file(steady)}, params=load)
    data = waveforms.read(folder / "window.txt", measure.WINDOW_COLUMNS)
    figures = measure.window(data, vdd)
    figures["model_flip_eff_pct"] = steady["flip_eff_pct"]
    figures["model_flip_eff_net_pct"] = steady["flip_eff_net_pct"]
    # A window with no flip prints no comparison, so the agreement row reads no value and fails.
    if "flip_eff_pct" in figures:
        figures["model_error_pp"] = model.error_pp(steady["flip_eff_pct"], figures["flip_eff_pct"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, waveforms.WaveformError) as error:
        sys.exit(f"window: {error}")
