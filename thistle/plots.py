"""Datasheet curves from a sign-off run's folders (trim and start-up benches).

    python3 -m thistle.plots [build/signoff/rcosc] [doc]     (make plots)
"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from thistle import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "k-o", "ss_cold": "b-s", "ff_hot": "r-^"}


def trim_records(run):
    records = {}
    for corner in CORNERS:
        found = sorted((run / "spec" / "trim").glob(f"{corner}_*/trim.json"))
        if not found:
            raise measure.MeasureError(f"no trim record for {corner} under {run}")
        records[corner] = json.loads(found[0].read_text())
    return records


def chosen_code(record):
    codes = {int(code): value for code, value in record["codes_mhz"].items()}
    code, _, _ = measure.choose_code(codes, 8.0)
    return code


def finish(figure, axes, xlabel, ylabel, path, **legend):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(**({"fontsize": 8} | legend))
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def temperature(records, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner, record in records.items():
        temps = sorted((int(t), f) for t, f in record["temps_mhz"].items())
        reference = dict(temps)[27]
        axes.plot([t for t, _ in temps], [100 * (f / reference - 1) for _, f in temps], STYLE[corner],
                  label=f"{corner}, code {chosen_code(record)}")
    axes.axhspan(-1, 1, color="0.9", zorder=0)
    finish(figure, axes, "temperature (C)", "frequency from 27 C (%)", out / "drift.png")


def supply(records, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner, record in records.items():
        for temp, marker in (("-40", ":"), ("27", "-"), ("85", "--")):
            points = sorted((float(key.split("_")[1][:-1]), value) for key, value in record["supply_mhz"].items()
                            if key.startswith(f"{temp}C_"))
            reference = dict(points)[1.8]
            axes.plot([v for v, _ in points], [100 * (f / reference - 1) for _, f in points],
                      STYLE[corner][0] + marker, marker="o", ms=3, label=f"{corner}, {temp} C")
    finish(figure, axes, "VDD (V)", "frequency from 1.8 V (%)", out / "supply.png", fontsize=6, ncol=3)


def codes(records, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner, record in records.items():
        points = sorted((int(code), value) for code, value in record["codes_mhz"].items())
        axes.plot([c for c, _ in points], [f for _, f in points], STYLE[corner], label=corner)
    axes.axhline(8.0, color="0.5", lw=0.6)
    finish(figure, axes, "trim code", "frequency at 27 C, 1.8 V (MHz)", out / "codes.png")


def startup(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for corner in CORNERS:
        path = run / "spec" / "startup" / corner / "ramp" / "clk.dat"
        wave = measure.read_wrdata(path, ["clk"])
        level = wave["clk"].max() / 2
        rises = measure.crossings(wave["time"], wave["clk"], level, "rise")
        axes.plot(1e6 * rises[1:], 1e-6 / (rises[1:] - rises[:-1]), STYLE[corner][0] + "-", lw=0.8, label=corner)
    axes.axvline(10, color="0.5", lw=0.6)
    finish(figure, axes, "time from the start of the supply ramp (us)", "frequency of each period (MHz)",
           out / "startup.png")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run = Path(argv[0]) if argv else Path("build/signoff/rcosc")
    out = Path(argv[1]) if len(argv) > 1 else Path("doc")
    try:
        records = trim_records(run)
        temperature(records, out)
        supply(records, out)
        codes(records, out)
        startup(run, out)
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote drift.png, supply.png, codes.png and startup.png in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
