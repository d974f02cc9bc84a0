"""Trim search at 27 C and 1.8 V, then the chosen code over temperature and supply.

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), or by hand:
    python3 -m thistle.trim --corner tt
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thistle import measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
         / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
TARGET_MHZ = 8.0
STOP = 2.5e-6
SKIP = 3
# ngspice's truncation-error factor trtol at 1 instead of its default 7, with a 0.5 ns step: within 0.01% of a
# 0.05 ns run at ff, 27 C, code 2, where the default factor with a 0.1 ns step reads 0.03% low
STEP = "0.5n"
ENDS = (0, 16, 31)
TEMPS = (-40, -10, 27, 55, 85)
SUPPLY_TEMPS = (27, -40, 85)
SUPPLIES = (1.62, 1.8, 1.98)


class BenchError(RuntimeError):
    pass


def fixture(code, temp, vdd):
    """Bench around the top cell: trim pins from kit inverters, supply through 10 ohm, counter load."""
    lines = [f".temp {temp}", f"vsup sup 0 {vdd}", "rsup sup vdd 10", f"vlogic logic 0 {vdd}"]
    for bit in range(4, -1, -1):
        level = "0" if (code >> bit) & 1 else "logic"
        lines.append(f"xt{bit} {level} 0 0 logic logic t{bit} sky130_fd_sc_hd__inv_1")
    lines += ["xdut vdd 0 t4 t3 t2 t1 t0 clk rcosc",
              "xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1",
              "cwire clk 0 20f",
              f".nodeset v(xdut.xbias.vp)={vdd - 0.45:.3f} v(xdut.xbias.vn)=0.59"
              f" v(xdut.xbias.vq)={vdd - 0.45:.3f} v(xdut.xbias.vc)=0.59"
              f" v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd - 0.8:.3f}",
              ".ic v(xdut.vc)=0.85"]
    return lines


def deck(header, netlist, code, temp, vdd):
    body = [f"trim code {code} at {temp} C and {vdd} V", f".include {header}", f".include {netlist}",
            f".include {CELLS}", (ROOT / "netlist" / "rcosc.spice").read_text()]
    body += fixture(code, temp, vdd)
    body += [".control", "set num_threads=1", "set wr_singlescale", "option trtol=1", "save v(clk)",
             f"tran {STEP} {STOP}", "wrdata clk.dat v(clk)", ".endc", ".end"]
    return "\n".join(body) + "\n"


def run_deck(folder, text, temp):
    """Run one deck in its own folder; fail on an ngspice error or a run at another temperature."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", log):
        raise BenchError(f"ngspice failed in {folder}")
    used = re.findall(r"Doing analysis at TEMP = ([-\d.]+)", log)
    if not used or any(abs(float(value) - temp) > 1e-6 for value in used):
        raise BenchError(f"{folder}: the run did not use {temp} C (log says {used})")
    return log


def simulate(job):
    header, netlist, folder, code, temp, vdd = job
    run_deck(folder, deck(header, netlist, code, temp, vdd), temp)
    wave = measure.read_wrdata(folder / "clk.dat", ["clk"])
    skip = measure.settled_skip(wave["time"], wave["clk"], vdd / 2, skip=SKIP)
    return measure.frequency(wave["time"], wave["clk"], vdd / 2, skip) / 1e6


class Runner:
    def __init__(self, header, netlist, folder, workers):
        self.header, self.netlist, self.folder, self.workers = header, netlist, Path(folder), workers
        self.done = {}

    def __call__(self, points):
        todo = [point for point in dict.fromkeys(points) if point not in self.done]
        jobs = [(self.header, self.netlist, self.folder / f"c{code}_t{temp}_v{vdd}", code, temp, vdd)
                for code, temp, vdd in todo]
        with ThreadPoolExecutor(self.workers) as pool:
            for point, value in zip(todo, pool.map(simulate, jobs)):
                self.done[point] = value
        return {point: self.done[point] for point in points}


def predict(table, target):
    """Code whose frequency lies nearest target, from a quadratic in the code through ln f of the codes run."""
    codes = sorted(table)
    fit = np.polyfit(codes, np.log([table[code] for code in codes]), min(2, len(codes) - 1))
    guess = np.exp(np.polyval(fit, np.arange(32)))
    return int(np.argmin(np.abs(guess - target)))


def search(run):
    """Both ends and code 16 first, then the predicted code and its neighbours, widened until 8 MHz is bracketed."""
    table = {code: value for (code, _, _), value in run([(code, 27, 1.8) for code in ENDS]).items()}
    centre = predict(table, TARGET_MHZ)
    for _ in range(32):
        wanted = [code for code in (centre - 1, centre, centre + 1) if 0 <= code <= 31 and code not in table]
        table |= {code: value for (code, _, _), value in run([(code, 27, 1.8) for code in wanted]).items()}
        best = min(table, key=lambda code: abs(table[code] - TARGET_MHZ))
        if best == centre:
            break
        centre = best
    return table


def evaluate(run):
    table = search(run)
    code, error, step = measure.choose_code(table, TARGET_MHZ)
    points = [(code, temp, 1.8) for temp in TEMPS] + [(code, temp, vdd) for temp in SUPPLY_TEMPS for vdd in SUPPLIES]
    found = run(points)
    by_temp = {temp: found[(code, temp, 1.8)] for temp in TEMPS}
    spreads = [measure.supply_spread({vdd: found[(code, temp, vdd)] for vdd in SUPPLIES}) for temp in SUPPLY_TEMPS]
    figures = {"trim_code": code, "trim_error_pct": error, "step_pct": step,
               "reach_fast_pct": 100.0 * (TARGET_MHZ / table[0] - 1.0),
               "reach_slow_pct": 100.0 * (1.0 - TARGET_MHZ / table[31]),
               "drift_pct": measure.drift(by_temp), "supply_shift_pct": max(spreads)}
    record = {"codes_mhz": table, "temps_mhz": by_temp,
              "supply_mhz": {f"{temp}C_{vdd}V": found[(code, temp, vdd)] for temp in SUPPLY_TEMPS for vdd in SUPPLIES}}
    return figures, record


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at a named corner, without signoff")
    # signoff runs the three corners side by side, so each takes a third of the cores
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 1) // 3))
    args = parser.parse_args(argv)
    if args.corner:
        sys.path.insert(0, str(ROOT))
        from sizing import deck as hand, spice
        folder = spice.BUILD / "hand" / "trim" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        process, passives, _, _ = spice.CORNERS[args.corner]
        (folder / "header.spice").write_text(spice.header(process, passives, 27, 1.8))
        (folder / "cells.spice").write_text("".join((ROOT / "netlist" / f"{name}.spice").read_text() for name in hand.LEAVES))
        header, netlist = folder / "header.spice", folder / "cells.spice"
    else:
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            print(f"trim: {missing} is not set; give --corner for a hand run", file=sys.stderr)
            return 2
    try:
        figures, record = evaluate(Runner(header, netlist, folder, args.workers))
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    (folder / "trim.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
