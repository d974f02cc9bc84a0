"""Figures of the whole-circuit benches from the waveforms that their decks write.

    python3 -m thistle.post osc|mismatch|comp_loop|reg   (reads $SIGNOFF_DIR)
"""
import os
import sys
from pathlib import Path

from thistle import loop, measure

SKIP = 3


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def _level():
    return float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2


def osc(folder):
    wave = measure.read_wrdata(folder / "osc.dat", ["clk", "isup"])
    level = _level()
    skip = measure.settled_skip(wave["time"], wave["clk"], level, skip=SKIP)
    freq = measure.frequency(wave["time"], wave["clk"], level, skip)
    duty = measure.duty_cycle(wave["time"], wave["clk"], level, skip)
    current = measure.mean_over_periods(wave["time"], -wave["isup"], wave["clk"], level, skip)
    return {"freq_mhz": freq / 1e6, "duty_pct": duty, "idd_ua": current * 1e6}


def mismatch(folder):
    wave = measure.read_wrdata(folder / "mismatch.dat", ["clk"])
    level = _level()
    skip = measure.settled_skip(wave["time"], wave["clk"], level, skip=SKIP)
    return {"freq_mhz": measure.frequency(wave["time"], wave["clk"], level, skip) / 1e6}


# least low-frequency loop gain of a live loop; below it a bias or the regulated rail is dead
BENCHES = {"osc": osc, "mismatch": mismatch,
           "comp_loop": lambda folder: loop.bench(folder, "comp_loop", min_gain=3.0),
           "reg": lambda folder: loop.bench(folder, "reg", min_gain=10.0)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m thistle.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](_folder())
    except measure.MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
