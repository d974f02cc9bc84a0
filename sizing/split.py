"""Breakdowns of the supply shift and the mismatch spread by block, on the whole circuit.

    python3 -m sizing.split supply [--corner tt] [--workers 2]
    python3 -m sizing.split mismatch [--samples 30] [--workers 2]
"""
import argparse
import re
import sys

import numpy as np

from sizing import spice
from thistle import measure

TOP = spice.ROOT / "netlist" / "rcosc.spice"
STD_CELLS = (spice.COMBINED.parent.parent / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
LEAVES = spice.ROOT / "netlist"
STOP = 3.0e-6
SKIP = 3
CODE = 16
LOW, HIGH = 1.62, 1.98
NOMINAL = 1.8
PINS = "pins"


def top_lines():
    return TOP.read_text().splitlines()


def vdd_instances():
    """Instances of the top cell with a pin on VDD, in netlist order."""
    found = []
    for line in top_lines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "VDD" in words[1:-1]:
            found.append(words[0].lower())
    return found


def leaves():
    text = []
    for line in top_lines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].startswith("rcosc_"):
            path = LEAVES / f"{words[-1]}.spice"
            if path.exists() and path.read_text() not in text:
                text.append(path.read_text())
    return "".join(text)


def split_top(groups, probes=False):
    """The top cell renamed rcosc_split, each instance in groups on its own supply pin VDD_<instance>.

    With probes, zero-volt ammeters sit in the ramp's CIN and VC pins."""
    out = []
    for line in top_lines():
        words = line.split()
        if words[:2] == [".subckt", "rcosc"]:
            pins = " ".join(f"VDD_{name}" for name in groups)
            line = f".subckt rcosc_split {pins} " + " ".join(word for word in words[2:] if word != "VDD")
        elif words[:2] == [".ends", "rcosc"]:
            line = ".ends rcosc_split"
        elif words and words[0].lower() in groups:
            line = " ".join([words[0]] + [f"VDD_{words[0].lower()}" if word == "VDD" else word
                                          for word in words[1:]])
        if probes and words and words[0].lower() == "xramp":
            ports = line.split()
            ports = [("cin_ramp" if word == "cin" else "vc_ramp" if word == "vc" else word) for word in ports]
            line = " ".join(ports) + "\nvprobe_cin cin_ramp cin 0\nvprobe_vc vc_ramp vc 0"
        out.append(line)
    if any("VDD" in line.split() for line in out):
        raise spice.SpiceError("a line of the top cell still uses VDD after the split")
    return "\n".join(out) + "\n"


def nodesets(vdd):
    return (f".nodeset v(xdut.xbias.vp)={vdd - 0.45:.3f} v(xdut.xbias.vn)=0.59 v(xdut.xbias.vq)={vdd - 0.45:.3f}"
            f" v(xdut.xbias.vc)=0.59 v(xdut.xbias.vnc)=0.8 v(xdut.xbias.vpc)={vdd - 0.8:.3f}\n"
            ".ic v(xdut.vc)=0.85\n")


def bench(process, passives, temp, supplies, logic, probes=False, seed=None, stop=STOP):
    groups = list(supplies)
    lines = [f"split run at {temp} C", spice.header(process, passives, temp, NOMINAL, seed), leaves(),
             split_top(groups, probes), f".include {STD_CELLS}"]
    for name, volts in supplies.items():
        lines += [f"vs_{name} s_{name} 0 {volts}", f"rs_{name} s_{name} d_{name} 10"]
    lines.append(f"vlogic logic 0 {logic}")
    for bit in range(4, -1, -1):
        level = "0" if (CODE >> bit) & 1 else "logic"
        lines.append(f"xt{bit} {level} 0 0 logic logic t{bit} sky130_fd_sc_hd__inv_1")
    pins = " ".join(f"d_{name}" for name in groups)
    lines += [f"xdut {pins} 0 t4 t3 t2 t1 t0 clk rcosc_split",
              "xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1", "cwire clk 0 20f",
              nodesets(supplies.get("xbias", NOMINAL))]
    saves = ["v(clk)"] + (["v.xdut.vprobe_cin#branch", "v.xdut.vprobe_vc#branch", "v(xdut.ph)"] if probes else [])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(saves),
              f"tran 0.1n {stop}", "wrdata wave.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def frequency(folder, level):
    wave = measure.read_wrdata(folder / "wave.dat", ["clk"])
    return measure.frequency(wave["time"], wave["clk"], level, SKIP)


# supply split

def supply(corner, workers):
    process, passives, _, temp = spice.CORNERS[corner]
    groups = vdd_instances()
    moves = [(name,) for name in groups] + [(PINS,), tuple(groups) + (PINS,)]
    jobs, keys = [], []
    for move in moves:
        for volts in (LOW, HIGH):
            supplies = {name: (volts if name in move else NOMINAL) for name in groups}
            logic = volts if PINS in move else NOMINAL
            label = "all" if len(move) > 1 else move[0]
            folder = spice.BUILD / "split" / "supply" / corner / f"{label}_{volts}"
            jobs.append((bench(process, passives, temp, supplies, logic), folder))
            keys.append((label, volts, supplies.get("xbuf", NOMINAL)))
    spice.run_many(jobs, workers)
    found = {}
    for (label, volts, buffer), (_, folder) in zip(keys, jobs):
        found[(label, volts)] = frequency(folder, buffer / 2)
    rows = []
    for label in [key for key, volts in found if volts == LOW]:
        low, high = found[(label, LOW)], found[(label, HIGH)]
        rows.append((label, 100.0 * (high / low - 1.0)))
    return rows


# mismatch split

def shares(log_period, log_currents):
    """Least-squares fit of ln T on the ln of each current; returns exponents and the spread each term explains.

    log_currents maps a name to its samples. The spreads are sigma of exponent times ln I, in the units of
    log_period; 'currents' is the spread of the fitted part and 'rest' of the residual."""
    y = np.asarray(log_period, float)
    names = list(log_currents)
    columns = [np.asarray(log_currents[name], float) for name in names]
    if y.size < len(names) + 2 or any(column.shape != y.shape for column in columns):
        raise measure.MeasureError("too few samples, or samples of unequal length, for the fit")
    design = np.column_stack(columns + [np.ones_like(y)])
    solution, *_ = np.linalg.lstsq(design, y, rcond=None)
    fitted = design @ solution
    out = {"exponent": dict(zip(names, solution[:-1]))}
    out["spread"] = {name: float(np.std(solution[index] * columns[index], ddof=1)) for index, name in enumerate(names)}
    out["spread"]["currents"] = float(np.std(fitted, ddof=1))
    out["spread"]["rest"] = float(np.std(y - fitted, ddof=1))
    out["spread"]["total"] = float(np.std(y, ddof=1))
    return out


def probe_currents(folder, level):
    wave = measure.read_wrdata(folder / "wave.dat", ["clk", "icin", "ivc", "ph"])
    spans, rises = measure.periods(wave["time"], wave["clk"], level, SKIP)
    inside = (wave["time"] > rises[0]) & (wave["time"] < rises[-1])
    # the ammeters read current from the ramp into the node; charge and discharge are told by their sign
    ivc = wave["ivc"][inside]
    charge, discharge = ivc[ivc > 0], ivc[ivc < 0]
    if charge.size < 10 or discharge.size < 10:
        raise measure.MeasureError(f"{folder}: no charge or no discharge phase in the record")
    return {"period": float(np.mean(spans)), "i_r": float(np.median(wave["icin"][inside])),
            "i_c": float(np.median(charge)), "i_d": float(-np.median(discharge))}


def mismatch(samples, workers):
    process, passives, vdd, temp = spice.CORNERS["ss_cold"]
    groups = vdd_instances()
    supplies = {name: vdd for name in groups}
    jobs = [(bench(process, passives, temp, supplies, vdd, probes=True, seed=seed, stop=2.5e-6),
             spice.BUILD / "split" / "mismatch" / f"seed{seed}") for seed in range(1, samples + 1)]
    spice.run_many(jobs, workers)
    found = [probe_currents(folder, vdd / 2) for _, folder in jobs]
    period = np.array([row["period"] for row in found])
    currents = {name: np.log([row[name] for row in found]) for name in ("i_r", "i_c", "i_d")}
    fit = shares(np.log(period), currents)
    ratio = lambda a, b: float(np.std(np.array([row[a] / row[b] for row in found]), ddof=1)
                               / np.mean([row[a] / row[b] for row in found]))
    return found, fit, {"i_r/i_c": ratio("i_r", "i_c"), "i_c/i_d": ratio("i_c", "i_d")}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("supply", "mismatch"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    if args.what == "supply":
        rows = supply(args.corner, args.workers)
        process, _, _, temp = spice.CORNERS[args.corner]
        print(f"supply split at {process}, {temp} C, code {CODE}: period shift from {LOW} to {HIGH} V "
              f"of one group, the rest at {NOMINAL} V")
        for label, shift in rows:
            print(f"{label:10} {shift:+8.3f} %")
        return 0
    found, fit, ratios = mismatch(args.samples, args.workers)
    period = np.array([row["period"] for row in found])
    print(f"mismatch split at ss, -40 C, 1.62 V, code {CODE}, seeds 1 to {args.samples}")
    print(f"frequency mean {1e-6 / period.mean():.4f} MHz, sigma/mean of the period "
          f"{100 * period.std(ddof=1) / period.mean():.3f} %")
    for name in ("i_r", "i_c", "i_d"):
        values = np.array([row[name] for row in found])
        print(f"{name:8} mean {values.mean() * 1e6:8.4f} uA  sigma/mean {100 * values.std(ddof=1) / values.mean():6.3f} %"
              f"  exponent in T {fit['exponent'][name]:+6.3f}  share of T {100 * fit['spread'][name]:6.3f} %")
    for name, value in ratios.items():
        print(f"{name:8} sigma/mean {100 * value:6.3f} %")
    for name in ("currents", "rest", "total"):
        print(f"{name:8} share of T {100 * fit['spread'][name]:6.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
