"""Loop benches on the netlist that signoff hands over: a block's feedback is opened at one gate, so that
the same bench serves the schematic and the flat extraction."""

import os
import re
from pathlib import Path

from solflip import model


class OpenError(Exception):
    pass


def subckt(text, name):
    """Ports and body lines of one subcircuit of a netlist."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise OpenError(f"no subcircuit {name} in the netlist")
    return match.group(1).split(), match.group(2).splitlines()


def length(params):
    """Channel length in um from an instance's parameters, or None."""
    found = re.search(r"\bl=([0-9.eE+-]+)(u?)", params)
    if not found:
        return None
    value = float(found.group(1))
    return value if found.group(2) or value > 1e-3 else value * 1e6


def is_device(fields, model_name, gate, channel):
    """A kit MOS instance (x d g s b model params) of the given model, gate net and length."""
    return (len(fields) > 5 and fields[0][0] in "xX" and fields[5] == model_name and fields[2] == gate
            and abs((length(" ".join(fields[6:])) or 0) - channel) < 1e-6)


def split(lines, chosen, opened, held):
    """Body lines with the gate of each chosen device on opened, and beside each a copy whose gate stays
    on the old net and whose other terminals move to held nets, so the driving stage keeps its load.
    chosen(fields) gives the index of the gate field of a chosen line, or None."""
    body, found = [], 0
    for line in lines:
        fields = line.split()
        gate = chosen(fields) if fields else None
        if gate is None:
            body.append(line)
            continue
        found += 1
        body.append(" ".join(fields[:gate] + [opened] + fields[gate + 1:]))
        copy = [fields[0] + "_load"] + [field if index == gate else held.get(field, field)
                                        for index, field in enumerate(fields) if index > 0]
        body.append(" ".join(copy))
    if found == 0:
        raise OpenError(f"no device to open on {opened}'s side")
    return body


def run(name, deck, opened_text):
    """The deck behind signoff's header and netlist and the opened subcircuit; returns its figure lines."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    lines = Path(deck).read_text().splitlines()
    text = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            opened_text]
    printed = model.run_text(name, "\n".join(text + lines[1:]) + "\n", folder)
    figures = [line for line in printed.splitlines() if re.match(r"^\w+ = \S+$", line)]
    if not any(line.startswith("pm_deg = ") for line in figures):
        raise OpenError(f"no pm_deg, see {folder / (name + '.log')}")
    return figures


def netlist_text():
    return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
