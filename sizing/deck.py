"""Run a plain bench deck by hand at one corner, with the leaf netlists that signoff would supply.

    python3 -m sizing.deck benches/osc.sp --corner tt [--temp T] [--vdd V] [--seed N]
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from sizing import spice

LEAVES = ["rcosc_bias", "rcosc_gm", "rcosc_comp", "rcosc_blank", "rcosc_ramp", "rcosc_buf", "rcosc_reg"]


def expand(deck_path):
    """Inline .include lines of project files, as signoff does for levels above the leaves."""
    out = []
    for line in Path(deck_path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and not match.group(1).startswith("/"):
            out.append((spice.ROOT / match.group(1)).read_text())
        else:
            out.append(line)
    return out


def build(deck_path, corner="tt", temp=None, vdd=None, seed=None):
    process, passives, corner_vdd, corner_temp = (spice.CORNERS | spice.CROSSINGS)[corner]
    lines = expand(deck_path)
    head = spice.header(process, passives, corner_temp if temp is None else temp,
                        corner_vdd if vdd is None else vdd, seed)
    leaves = "".join((spice.ROOT / "netlist" / f"{name}.spice").read_text()
                     for name in LEAVES if (spice.ROOT / "netlist" / f"{name}.spice").exists())
    return lines[0] + "\n" + head + leaves + "\n".join(lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS | spice.CROSSINGS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--folder")
    parser.add_argument("--post", help="a bench's post command, run in the project's root with SIGNOFF_DIR set")
    args = parser.parse_args(argv)
    name = Path(args.deck).stem
    folder = args.folder or spice.BUILD / "hand" / name / args.corner
    text = build(args.deck, args.corner, args.temp, args.vdd, args.seed)
    try:
        log = spice.run(text, folder, timeout=1800)
    except spice.SpiceError as error:
        print(error, file=sys.stderr)
        return 1
    for key, value in spice.measures(log).items():
        print(f"{key} = {value:.6g}")
    if args.post:
        vdd = args.vdd if args.vdd is not None else (spice.CORNERS | spice.CROSSINGS)[args.corner][2]
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
        return subprocess.run(args.post, shell=True, cwd=spice.ROOT, env=environment).returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
