"""Block runs at a corner, the real-number model's parameters drawn from them, and runs of the model."""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["model/model_tb.sv", "model/solflip_model.sv", "rtl/sequencer.sv"]

# Decks whose figures feed the model, with control parameters that shorten a run to what the model takes.
# The idle current comes from the whole IP at rest with the sequencer in Icarus, because the quiescent
# bench's kit-cell sequencer costs minutes at its 20 ns step. The longest run comes first, because a few run
# at a time.
BLOCK_RUNS = {
    "idle": ("benches/idle.sp", {}),
    "loops": ("benches/loops.sp", {}),
    "clock": ("benches/ro.sp", {"ro_stop": "1.5m"}),
    "diode": ("benches/ad_falling.sp", {}),
    "offset": ("benches/offset.sp", {}),
    "regulator": ("benches/regulator.sp", {}),
}

REGULATOR_SPAN_A = 60e-6
# ngspice lowercases the strings of a .model line, such as d_cosim's path to the sequencer, so the project
# root is reached through a link of this name in the run folder rather than by its own path.
ROOT_LINK = "root"
# The kit's standard cells in its own SPICE, for the decks' buffers and the sequencer's kit-cell netlist
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class ModelError(Exception):
    pass


def read_figures(text, source="output"):
    """Figures printed as `name = number`; a figure line whose value is no finite number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{source}: cannot read '{line.strip()}'") from None
        if not math.isfinite(number):
            raise ModelError(f"{source}: {name} is {value}")
        figures[name] = number
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def inlined(path, local):
    """Lines of a deck file with its relative includes read in place, recursively, and $ROOT filled in.
    A name in local stands for a file that the bench writes itself."""
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if include and not include.group(1).startswith(("/", "$")):
            name = include.group(1)
            if name in local:
                lines += local[name].splitlines()
            else:
                lines += inlined((path.parent / name).resolve(), local)
            continue
        lines.append(line.replace("$ROOT", ROOT_LINK))
    return lines


def deck_text(deck, header, netlist, overrides, local=None, params=None):
    """The deck behind the corner's header, netlist and the kit's cells, with control parameters and
    circuit parameters overridden ahead of the control block (the last definition holds)."""
    lines = inlined(ROOT / deck, local or {})
    body = []
    for line in lines[1:]:
        if line.strip().lower() == ".control":
            body += [f".csparam {name} = {value}" for name, value in overrides.items()]
            body += [f".param {name} = {value}" for name, value in (params or {}).items()]
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", f".include {KIT_CELLS}"] + body) + "\n"


def run_text(name, text, folder):
    """One ngspice run of a deck's text in its own folder; returns what it printed, or raises on any error."""
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / ROOT_LINK).exists():
        (folder / ROOT_LINK).symlink_to(ROOT)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error:|simulation interrupted|\bfailed!", log, re.M | re.I):
        raise ModelError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return result.stdout


def run_deck(name, deck, folder, header, netlist, overrides=None, local=None, params=None):
    """One run of a project deck behind the corner's header and netlist; returns its printed figures."""
    text = deck_text(deck, header, netlist, overrides or {}, local, params)
    return read_figures(run_text(name, text, folder), name)


def block_runs(folder, header, netlist, leave_out=(), jobs=3, local=None):
    """The block runs of BLOCK_RUNS at the corner of the header, a few at a time, but those in leave_out.
    local stands for files that the decks include, as in inlined()."""
    chosen = {name: run for name, run in BLOCK_RUNS.items() if name not in leave_out}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(run_deck, name, deck, folder / name, header, netlist, overrides, local)
                for name, (deck, overrides) in chosen.items()}
        return {name: run.result() for name, run in runs.items()}


def parameters(blocks):
    """Model parameters from the block runs' figures."""
    loops, clock, diode = blocks["loops"], blocks["clock"], blocks["diode"]
    values = {}
    for k in range(1, 5):
        values[f"r_share{k}_ohm"], values[f"r_return{k}_ohm"] = require(
            loops, [f"r_share{k}_ohm", f"r_return{k}_ohm"], "loops")
    values["r_short_ohm"], values["leak_na"] = require(loops, ["r_short_ohm", "leak_max_na"], "loops")
    values["f_khz"], = require(clock, ["f_khz"], "clock")
    drop, lead, q_rev = require(diode, ["drop_mv", "cond_lead_us", "q_rev_nc"], "diode")
    if lead > 0:
        raise ModelError(f"diode: cond falls {lead:g} us ahead of the current's zero, which the model cannot take")
    values["drop_mv"], values["cond_delay_us"], values["q_rev_nc"] = drop, -lead, q_rev
    values["offset_mv"], = require(blocks["offset"], ["offset_mv"], "offset")
    if "idle" in blocks:
        values["i_idle_na"], = require(blocks["idle"], ["i_na"], "idle")
    if "regulator" in blocks:
        zero, full = require(blocks["regulator"], ["vrec_zero_v", "vrec_full_v"], "regulator")
        values["vreg_v"] = zero
        values["r_reg_ohm"] = (full - zero) / REGULATOR_SPAN_A
    return values


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{name} {value:.6g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / source) for source in MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog: {result.stdout}{result.stderr}")
    return target


def run_model(executable, params, log, **settings):
    """One run of the model harness to steady state; settings become plusargs (vrec=1.5, mode=0)."""
    arguments = [f"+params={params}"] + [f"+{name}={value}" for name, value in settings.items()]
    result = subprocess.run(["vvp", "-n", str(executable)] + arguments, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"model: run failed, see {log}")
    figures = read_figures(result.stdout, "model")
    require(figures, ["flip_eff_pct", "q_cl_2ms_nc"] + ([] if "flips_only" in settings else ["p_net_uw"]), "model")
    return figures


def error_pp(model, transistors):
    """Disagreement of two percentages, in points, whichever is larger."""
    return abs(model - transistors)


def corner_environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; run this through signoff") from None
