#!/usr/bin/env python3
"""Window bench: block runs and the model at the corner, then the whole IP in transistors through one flip,
preset from the model's steady state."""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solflip import measure, model, waveforms  # noqa: E402

PRESETS = ["amp", "phase_deg", "im0", "vcm0", "vpeh0", "vfly1", "vfly2", "vfly3", "vfly4", "t_zero"]
# The p-side diode conducts from the start, early enough to show a flip fired by an early fall of cond.
LEAD_US = 500
AFTER_ZERO_S = 3.5e-3
ROW_PARAMETERS = ("rl", "vref_level")
# the testbench body's own include of the core's schematic, which the macro's extraction replaces
CORE_SCHEMATIC = "../cells/solflip.spice"
LEAVES = ("ad", "nvc", "tg", "tgboost", "ro", "reg", "bias", "pkd", "tgbank")


def presets_file(figures):
    values = model.require(figures, [f"preset_{name}" for name in PRESETS], "model presets")
    lines = ["* written by benches/window.py from the model's steady state at this corner"]
    lines += [f".param {name} = {value:.9g}" for name, value in zip(PRESETS, values)]
    return "\n".join(lines) + "\n"


def core_source(netlist, macro):
    """The includes that the testbench body takes for solflip_core. With macro, the core must come from
    signoff's netlist alone, as one flat subcircuit of kit devices; without, the netlist must not hold it,
    since ngspice keeps the first definition and would quietly take that one."""
    text = Path(netlist).read_text()
    cores = re.findall(r"(?ims)^\.subckt\s+solflip_core\b.*?^\.ends", text)
    if not macro:
        if cores:
            raise model.ModelError(f"{netlist} defines solflip_core, which would stand in for its schematic")
        return {}
    if len(cores) != 1:
        raise model.ModelError(f"{netlist} holds {len(cores)} definitions of solflip_core, not one extraction")
    used = {[word for word in line.split() if "=" not in word][-1].lower()
            for line in cores[0].replace("\n+", " ").splitlines() if line[:1].lower() == "x"}
    leaves = sorted(used & set(LEAVES))
    if leaves:
        raise model.ModelError(f"solflip_core in {netlist} instantiates {', '.join(leaves)}, so it is no flat extraction")
    return {CORE_SCHEMATIC: f"* solflip_core is the extracted macro in {Path(netlist).name}"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--macro", action="store_true", help="simulate solflip_core as the netlist's extraction")
    parser.add_argument("--tail-us", type=float,
                        help="stop this long after the model's flip ends and judge the flip alone")
    parser.add_argument("--lead-us", type=float, default=LEAD_US, help="start this long before the zero crossing")
    args = parser.parse_args()

    header, netlist, folder = model.corner_environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    # circuit parameters that a row may set with at = {...}
    load = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ROW_PARAMETERS if f"SIGNOFF_{name.upper()}" in os.environ}
    core = core_source(netlist, args.macro)

    # block runs and the model with vrec held; the regulator's run feeds only the model's power balance,
    # and the idle run only its net charge, which a run of the flip alone does not compare
    unused = ("regulator",) if args.tail_us is None else ("regulator", "idle")
    blocks = model.block_runs(folder / "blocks", header, netlist, leave_out=unused, local=core)
    values = model.parameters(blocks)
    params = folder / "model.params"
    model.write_parameters(params, values, "block runs at this corner for the flip alone, written by benches/window.py")
    executable = model.compile_model(folder / "model")
    settings = {"rl": load["rl"]} if "rl" in load else {}
    steady = model.run_model(executable, params, folder / "model.log", vrec=vdd, mode=1, preset_lead_us=args.lead_us,
                             flips_only=1, **settings)

    # transistors from the model's state
    t_zero, = model.require(steady, ["preset_t_zero"], "model")
    stop = t_zero + AFTER_ZERO_S
    if args.tail_us is not None:
        flip_end, = model.require(steady, ["flip_end_us"], "model")
        stop = t_zero + (flip_end + args.tail_us) * 1e-6
    overrides = {"window_stop": f"{stop:.6g}"}
    model.run_deck("window", "benches/window.sp", folder, header, netlist, overrides=overrides,
                   local={"window_presets.inc": presets_file(steady)} | core, params=load)
    data = waveforms.read(folder / "window.txt", measure.WINDOW_COLUMNS)
    figures = measure.flip_alone(data, vdd) if args.tail_us is not None else measure.window(data, vdd)
    figures["model_flip_eff_pct"] = steady["flip_eff_pct"]
    figures["model_flip_eff_net_pct"] = steady["flip_eff_net_pct"]
    if "q_cl_nc" in figures:
        figures["model_q_cl_nc"] = steady["q_cl_2ms_nc"]
    # A window with no flip prints no comparison, so the agreement rows read no value and fail.
    if "flip_eff_pct" in figures:
        figures["model_error_pp"] = model.error_pp(steady["flip_eff_pct"], figures["flip_eff_pct"])
        if "q_cl_nc" in figures:
            figures["model_charge_error_nc"] = abs(steady["q_cl_2ms_nc"] - figures["q_cl_nc"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, waveforms.WaveformError) as error:
        sys.exit(f"window: {error}")
