"""Settle time after a 10 us supply ramp, and the settled period against a start from the preset state.

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD,
$SIGNOFF_TEMP), or by hand:
    python3 -m thistle.startup --corner tt
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from thistle import measure, trim

ROOT = trim.ROOT
CODE = 16
RAMP = 10e-6
SKIP = 3
# the ramped copy must run past the 20 us limit by more than the five periods that define its settled period
RAMP_STOP = 22e-6
# the preset copy needs only the settle constant and a few periods to read its own settled period
PRESET_STOP = 3e-6


def fixture(temp, vdd, ramped):
    """Whole circuit at code 16 with its pins from kit inverters on its own supply, counter load."""
    supply = f"pwl(0 0 {RAMP:g} {vdd})" if ramped else f"{vdd}"
    lines = [f".temp {temp}", f"vsup sup 0 {supply}", "rsup sup vdd 10"]
    for bit in range(4, -1, -1):
        level = "0" if (CODE >> bit) & 1 else "vdd"
        lines.append(f"xt{bit} {level} 0 0 vdd vdd t{bit} sky130_fd_sc_hd__inv_1")
    lines += ["xdut vdd 0 t4 t3 t2 t1 t0 clk rcosc",
              "xff clk 0 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1",
              "cwire clk 0 20f"]
    if not ramped:
        lines += [f".nodeset v(xdut.xbias.vp)={vdd - 0.45:.3f} v(xdut.xbias.vn)=0.59"
                  f" v(xdut.xbias.vq)={vdd - 0.45:.3f} v(xdut.xbias.vc)=0.59"
                  f" v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd - 0.8:.3f}",
                  ".ic v(xdut.vc)=0.85"]
    return lines


def deck(header, netlist, temp, vdd, ramped):
    title = "startup: 10 us supply ramp" if ramped else "startup: preset state"
    stop = RAMP_STOP if ramped else PRESET_STOP
    body = [f"{title}, code {CODE} at {temp} C and {vdd} V", f".include {header}", f".include {netlist}",
            f".include {trim.CELLS}", (ROOT / "netlist" / "rcosc.spice").read_text()]
    body += fixture(temp, vdd, ramped)
    body += [".control", "set num_threads=1", "set wr_singlescale", "option trtol=1", "save v(clk)",
             f"tran {trim.STEP} {stop:g}", "wrdata clk.dat v(clk)", ".endc", ".end"]
    return "\n".join(body) + "\n"


def simulate(job):
    header, netlist, folder, temp, vdd, ramped = job
    trim.run_deck(folder, deck(header, netlist, temp, vdd, ramped), temp)
    return measure.read_wrdata(folder / "clk.dat", ["clk"])


def figures(ramp, preset, level):
    settle, settled = measure.settle_time(ramp["time"], ramp["clk"], level)
    skip = measure.settled_skip(preset["time"], preset["clk"], level, skip=SKIP)
    spans, _ = measure.periods(preset["time"], preset["clk"], level, skip)
    reference = float(spans[-5:].mean())
    return {"settle_us": settle * 1e6, "state_error_pct": 100.0 * (settled / reference - 1.0)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at a named corner, without signoff")
    args = parser.parse_args(argv)
    if args.corner:
        sys.path.insert(0, str(ROOT))
        from sizing import deck as hand, spice
        folder = spice.BUILD / "hand" / "startup" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        process, passives, vdd, temp = spice.CORNERS[args.corner]
        (folder / "header.spice").write_text(spice.header(process, passives, temp, vdd))
        (folder / "cells.spice").write_text("".join((ROOT / "netlist" / f"{name}.spice").read_text() for name in hand.LEAVES))
        header, netlist = folder / "header.spice", folder / "cells.spice"
    else:
        try:
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
            folder = Path(os.environ["SIGNOFF_DIR"])
            temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            print(f"startup: {missing} is not set; give --corner for a hand run", file=sys.stderr)
            return 2
    # both copies side by side, one ngspice each
    jobs = [(header, netlist, folder / name, temp, vdd, ramped) for name, ramped in (("ramp", True), ("preset", False))]
    try:
        with ThreadPoolExecutor(2) as pool:
            ramp, preset = pool.map(simulate, jobs)
        result = figures(ramp, preset, vdd / 2)
    except (trim.BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
