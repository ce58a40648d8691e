#!/usr/bin/env python3
"""Active diode loop bench: opens the pass gate of the ad netlist that signoff hands over, then runs ad_loop.sp."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solflip import model, opened  # noqa: E402

PASS_MODEL = "sky130_fd_pr__pfet_01v8"
PASS_LENGTH = 0.18


def main():
    ports, lines = opened.subckt(opened.netlist_text(), "ad")
    # pass fingers get their gate on gp; a copy of each on inl and outl keeps the load on gd
    body = opened.split(lines, lambda fields: 2 if opened.is_device(fields, PASS_MODEL, "gd", PASS_LENGTH) else None,
                        "gp", {"in": "inl", "out": "outl"})
    text = "\n".join([f".subckt ad_open {' '.join(ports)} gd gp inl outl"] + body + [".ends ad_open"])
    print("\n".join(opened.run("ad_loop", Path(__file__).with_name("ad_loop.sp"), text)))


if __name__ == "__main__":
    try:
        main()
    except (opened.OpenError, model.ModelError) as error:
        sys.exit(f"ad_loop: {error}")
