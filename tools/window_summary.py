#!/usr/bin/env python3
"""Main job's last lines: what the window at one corner printed, and whether the IP worked there."""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from solflip import model  # noqa: E402

WANTED = ["works", "flip_eff_pct", "model_flip_eff_pct", "sequence_ok", "overlaps", "q_cl_nc", "q_rev_nc"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the window's run folder from signoff sim")
    parser.add_argument("--log", type=Path, help="where the build and signoff wrote their output")
    args = parser.parse_args()
    see = f"; see {args.log}" if args.log else ""

    log = args.run / "command.log"
    if not log.is_file():
        sys.exit(f"window: no run at {args.run}, so the window did not run{see}")
    try:
        figures = model.read_figures(log.read_text(), str(log))
        works, efficiency, modelled, sequence, overlaps, q_cl, q_rev = model.require(figures, WANTED, str(log))
    except model.ModelError as error:
        sys.exit(f"window: {error}; the run did not finish{see}")

    print(f"Solflip window at {args.run.name}, whole IP in transistors with the drawn blocks extracted")
    print(f"  flip efficiency   {efficiency:.2f} % (model {modelled:.2f} %, ideal 66.7 %)")
    print(f"  sequence          {'nine phases in order' if sequence == 1 else 'out of order'}, "
          f"{overlaps:.0f} overlaps")
    print(f"  net charge        {q_cl:.2f} nC into C_L and {q_rev:.3f} nC reverse, in the 2 ms after the zero crossing")
    print(f"  waveforms         {args.run / 'window.txt'}")
    if works != 1:
        sys.exit("window: the IP did not work (works = 0)")
    print("works = 1")


if __name__ == "__main__":
    main()
