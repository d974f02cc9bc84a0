"""CTAT share of I_R that nulls the period's temperature slope, from whole-circuit runs.

    python3 -m sizing.mix [--codes tt=16,ss=28,ff=3] [--trial 0.1] [--workers 4] [--write]

The period follows I_R^w / I_C, so the share of CTAT current in I_R tilts the drift nearly linearly.
The whole circuit runs at -40, 27 and 85 C at 1.8 V for the present share and for the share plus
the trial step, at each process corner's code; the slope of each corner is then linear in the share,
and the share that puts the worst drift of the three corners lowest is chosen.
"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sizing import currents, spice
from thistle import trim

TEMPS = (-40, 27, 85)
PROCESS_CORNER = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}


def run_point(job):
    folder, process, code, temp, ramp = job
    passives = spice.CORNERS[PROCESS_CORNER[process]][1]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(process, passives, temp, 1.8))
    leaves = "".join((spice.ROOT / "netlist" / f"{name}.spice").read_text()
                     for name in ("rcosc_bias", "rcosc_reg", "rcosc_gm", "rcosc_comp", "rcosc_blank", "rcosc_buf"))
    (folder / "cells.spice").write_text(leaves + ramp)
    return trim.simulate((folder / "header.spice", folder / "cells.spice", folder, code, temp, 1.8))


def quadratic(frequencies):
    """Drift in percent at each temperature, relative to 27 C, and the linear and quadratic terms of a fit."""
    reference = frequencies[27]
    drift = {temp: 100.0 * (value / reference - 1.0) for temp, value in frequencies.items()}
    fit = np.polyfit([temp - 27 for temp in TEMPS], [drift[temp] for temp in TEMPS], 2)
    return drift, fit[1] * 1e4, fit[0] * 1e4


def worst(grid):
    """Worst drift over the corners and -40 to 85 C, on a fine temperature grid of the quadratic fits."""
    temps = np.linspace(-40, 85, 126)
    return max(abs(np.polyval(np.polyfit(TEMPS, [drift_at[temp] for temp in TEMPS], 2), temps)).max()
               for drift_at in grid)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="tt=16,ss=16,ff=16")
    parser.add_argument("--trial", type=float, default=0.1)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    codes = {key: int(value) for key, value in (item.split("=") for item in args.codes.split(","))}
    share_ic, share_ir = currents.CTAT_SHARE["ic"], currents.CTAT_SHARE["ir"]
    shares = (share_ir, share_ir + args.trial)
    ramps = {share: currents.netlist(currents.size(share_ic, share)) for share in shares}
    keys = [(process, code, temp, share) for process, code in codes.items() for share in shares for temp in TEMPS]
    jobs = [(spice.BUILD / "mix" / f"{process}_c{code}_r{share:.4f}_t{temp}", process, code, temp, ramps[share])
            for process, code, temp, share in keys]
    with ThreadPoolExecutor(args.workers) as pool:
        found = {(process, temp, share): value
                 for (process, _, temp, share), value in zip(keys, pool.map(run_point, jobs))}

    print(f"drift at 1.8 V from whole-circuit runs; ctat share of i_c {share_ic:.4f}")
    slopes = {}
    for process, code in codes.items():
        for share in shares:
            drift, linear, quad = quadratic({temp: found[(process, temp, share)] for temp in TEMPS})
            slopes[(process, share)] = drift
            print(f"{process} code {code:2d} share_ir {share:.4f}: " + "  ".join(
                f"{temp:+d} C {drift[temp]:+.3f}%" for temp in TEMPS)
                + f"  linear {linear:+.1f} ppm/K  quadratic {quad:+.3f} ppm/K2")

    # drift is linear in the share at each temperature
    best, best_worst = None, np.inf
    for share in np.arange(0.0, 1.0001, 0.0025):
        weight = (share - shares[0]) / (shares[1] - shares[0])
        grid = [{temp: (1 - weight) * slopes[(process, shares[0])][temp] + weight * slopes[(process, shares[1])][temp]
                 for temp in TEMPS} for process in codes]
        value = worst(grid)
        if value < best_worst:
            best, best_worst = share, value
    print(f"ctat share of i_r {best:.4f}: predicted worst drift {best_worst:.3f}% over the three corners")
    if args.write:
        source = spice.ROOT / "sizing" / "currents.py"
        text, count = re.subn(r'(?m)^(CTAT_SHARE = \{"ic": [^,]+, "ir": )[^}]+\}', rf"\g<1>{best:.4f}}}", source.read_text())
        if count != 1:
            raise SystemExit(f"{source} holds no CTAT_SHARE line to set")
        source.write_text(text)
        currents.NETLIST.write_text(currents.netlist(currents.size(share_ic, best)))
        print(f"wrote the share into {source} and {currents.NETLIST}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
