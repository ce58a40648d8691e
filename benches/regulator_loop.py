#!/usr/bin/env python3
"""Regulator loop bench: opens the shunt gate of the reg netlist that signoff hands over, then runs
regulator_loop.sp."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solflip import model, opened  # noqa: E402

SHUNT_MODEL = "sky130_fd_pr__nfet_01v8"
SHUNT_LENGTH = 0.5


def shunt_gate(fields):
    """The shunt's fingers in the extraction, or the shunt's instance in the schematic."""
    if opened.is_device(fields, SHUNT_MODEL, "gate", SHUNT_LENGTH):
        return 2
    if len(fields) == 5 and fields[0][0] in "xX" and fields[4] == "reg_shunt" and fields[3] == "gate":
        return 3
    return None


def main():
    ports, lines = opened.subckt(opened.netlist_text(), "reg")
    # the OTA drives gate, the shunt takes gp, and a copy of the shunt on its own supply keeps the OTA's load
    body = opened.split(lines, shunt_gate, "gp", {"vrec": "vload"})
    text = "\n".join([f".subckt reg_open {' '.join(ports)} gate gp vload"] + body + [".ends reg_open"])
    print("\n".join(opened.run("regulator_loop", Path(__file__).with_name("regulator_loop.sp"), text)))


if __name__ == "__main__":
    try:
        main()
    except (opened.OpenError, model.ModelError) as error:
        sys.exit(f"regulator_loop: {error}")
