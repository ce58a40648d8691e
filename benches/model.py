#!/usr/bin/env python3
"""Model bench: block runs at the corner, then the model to steady state in both modes with vrec held."""
import sys

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
from solflip import model  # noqa: E402

VREC_V = 1.5


def main():
    header, netlist, folder = model.corner_environment()
    blocks = model.block_runs(folder / "blocks", header, netlist)
    values = model.parameters(blocks)
    params = folder / "model.params"
    model.write_parameters(params, values, "block runs at this corner, written by benches/model.py")
    executable = model.compile_model(folder)
    sshc = model.run_model(executable, params, folder / "sshc.log", vrec=VREC_V, mode=1)
    switch_only = model.run_model(executable, params, folder / "switch_only.log", vrec=VREC_V, mode=0)
    if switch_only["p_net_uw"] <= 0:
        raise model.ModelError(f"Switch-only net power is {switch_only['p_net_uw']:g} uW, so no ratio")

    figures = {"p_ratio": sshc["p_net_uw"] / switch_only["p_net_uw"], "p_sshc_uw": sshc["p_net_uw"],
               "p_switch_only_uw": switch_only["p_net_uw"], "flip_eff_pct": sshc["flip_eff_pct"],
               "flip_eff_net_pct": sshc["flip_eff_net_pct"]}
    figures.update(values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as error:
        sys.exit(f"model: {error}")
