#!/usr/bin/env python3
"""Active diode loop bench: opens the pass gate of the ad netlist that signoff hands over, then runs ad_loop.sp."""
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from solflip import model  # noqa: E402

PASS_MODEL = "sky130_fd_pr__pfet_01v8"
PASS_LENGTH = 0.18


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        sys.exit(f"ad_loop: no subcircuit {name} in the netlist")
    return match.group(1).split(), match.group(2).splitlines()


def length(params):
    found = re.search(r"\bl=([0-9.eE+-]+)(u?)", params)
    if not found:
        return None
    value = float(found.group(1))
    return value if found.group(2) or value > 1e-3 else value * 1e6


def opened(ports, lines):
    """Pass fingers get their gate on gp; a copy of each on inl and outl keeps the load on gd."""
    body, fingers = [], 0
    held = {"in": "inl", "out": "outl"}
    for line in lines:
        fields = line.split()
        if (len(fields) > 5 and fields[0][0] in "xX" and fields[5] == PASS_MODEL and fields[2] == "gd"
                and abs((length(" ".join(fields[6:])) or 0) - PASS_LENGTH) < 1e-6):
            fingers += 1
            body.append(" ".join([fields[0], fields[1], "gp"] + fields[3:]))
            copy = [fields[0] + "_load", held.get(fields[1], fields[1]), "gd",
                    held.get(fields[3], fields[3]), held.get(fields[4], fields[4])]
            body.append(" ".join(copy + fields[5:]))
        else:
            body.append(line)
    if fingers == 0:
        sys.exit("ad_loop: no pass device found on gd")
    return "\n".join([f".subckt ad_open {' '.join(ports)} gd gp inl outl"] + body + [".ends ad_open"])


def main():
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    ports, lines = subckt(netlist.read_text(), "ad")
    deck = pathlib.Path(__file__).with_name("ad_loop.sp").read_text().splitlines()
    text = [deck[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}", opened(ports, lines)]
    try:
        printed = model.run_text("ad_loop", "\n".join(text + deck[1:]) + "\n", run)
    except model.ModelError as error:
        sys.exit(f"ad_loop: {error}")
    figures = [line for line in printed.splitlines() if re.match(r"^\w+ = \S+$", line)]
    if not any(line.startswith("pm_deg = ") for line in figures):
        sys.exit(f"ad_loop: no pm_deg, see {run / 'ad_loop.log'}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
