"""Comparator sizing: the cin level from the gm/ID tables, and delays, trip offset and mismatch from the trip fixture.

    python3 -m sizing.comp [level] [corners] [mismatch]
"""
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

from sizing import deck, spice, tables

RUNS = spice.BUILD / "comp"
FIXTURE = "benches/blocks/comp_trip.sp"

# cin window: m1 needs v_s + v_dsat + 50 mV at code 0, the cascoded i_r source needs headroom from 1.62 V
CIN_MIN = 0.65
CIN_MAX = 1.10
VDDR_RANGE = (1.35, 1.50)
LEVEL_POINTS = (("tt", 27), ("ss", -40), ("ff", 85))

# input device: 2.5 uA on xn1 (w=0.42, l=0.5)
INPUT_CURRENT = 2.5e-6
INPUT_WIDTH = 0.42
INPUT_LENGTH = 0.5

# excess-current slope (nA/ns) and threshold step (uA) at each corner, from the in-loop bench
RAMP = {"tt": (26.0, 1.3), "ss_cold": (20.0, 1.3), "ff_hot": (33.0, 1.3)}
VDDR = {"tt": 1.42, "ss_cold": 1.38, "ff_hot": 1.46}
PERIOD = {"tt": 129e-9, "ss_cold": 165e-9, "ff_hot": 112e-9}
I_R = 12.5e-6
SEEDS = range(1, 31)


def level():
    """V_GS of the input device, and of a pfet_01v8_lvt input below vddr, at each corner."""
    density = INPUT_CURRENT / INPUT_WIDTH
    rows = [f"{'process':8}{'T C':>5}{'nmos cin V':>12}{'lvt pmos cin V (vddr 1.35 / 1.50)':>36}"]
    ok = True
    for process, temp in LEVEL_POINTS:
        nmos = tables.lookup(tables.device_table("nfet_01v8", INPUT_LENGTH, process, temp), "id_w", density, "vgs")
        pmos = tables.lookup(tables.device_table("pfet_01v8_lvt", 0.5, process, temp), "id_w", density, "vgs")
        low, high = VDDR_RANGE[0] - pmos, VDDR_RANGE[1] - pmos
        ok &= CIN_MIN <= nmos <= CIN_MAX
        rows.append(f"{process:8}{temp:5d}{nmos:12.3f}{low:18.3f} / {high:.3f}")
    return "\n".join(rows), ok


def fixture(corner, seed=None, temp=None):
    slope, jump = RAMP[corner]
    text = deck.build(FIXTURE, corner, temp, VDDR[corner], seed)
    text = re.sub(r"(?m)^\.param vddr=\S+ slope=\S+ jump=\S+", f".param vddr={VDDR[corner]} slope={slope} jump={jump}", text)
    tag = f"{corner}" + ("" if temp is None else f"_{temp:g}") + ("" if seed is None else f"_seed{seed}")
    found = spice.measures(spice.cached(text, RUNS / tag))
    for name in ("offset_na", "hysteresis_na", "tph_ns", "tpl_ns", "idd_ua"):
        if name not in found:
            raise spice.SpiceError(f"{tag}: the fixture printed no {name}")
    return found


def corners():
    jobs = [(corner, None, temp) for corner in RAMP for temp in (-40, 27, 85)]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: fixture(*job), jobs))
    rows = [f"{'corner':8}{'T C':>5}{'t_pH ns':>9}{'t_pL ns':>9}{'sum ns':>8}{'offset nA':>11}{'hyst nA':>9}{'I uA':>7}"]
    for (corner, _, temp), found in zip(jobs, results):
        rows.append(f"{corner:8}{temp:5d}{found['tph_ns']:9.2f}{found['tpl_ns']:9.2f}{found['tph_ns'] + found['tpl_ns']:8.2f}"
                    f"{found['offset_na']:11.1f}{found['hysteresis_na']:9.2f}{found['idd_ua']:7.2f}")
    return "\n".join(rows)


def mismatch(corner="ss_cold"):
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda seed: fixture(corner, seed), SEEDS))
    offsets = [found["offset_na"] * 1e-9 for found in results]
    sums = [(found["tph_ns"] + found["tpl_ns"]) * 1e-9 for found in results]
    mean_offset, mean_sum = statistics.mean(offsets), statistics.mean(sums)
    shifts = [0.9 * (offset - mean_offset) / I_R + 2 * (total - mean_sum) / PERIOD[corner]
              for offset, total in zip(offsets, sums)]
    rows = [f"{corner}, vddr {VDDR[corner]} V, seeds {SEEDS.start} to {SEEDS.stop - 1}",
            f"trip offset sigma {statistics.stdev(offsets) * 1e9:.1f} nA ({0.9 * statistics.stdev(offsets) / I_R * 100:.3f}% of T)",
            f"t_pH + t_pL mean {mean_sum * 1e9:.2f} ns, sigma {statistics.stdev(sums) * 1e9:.3f} ns "
            f"({2 * statistics.stdev(sums) / PERIOD[corner] * 100:.3f}% of T)",
            f"period sigma {statistics.stdev(shifts) * 100:.3f}%"]
    return "\n".join(rows), statistics.stdev(shifts)


if __name__ == "__main__":
    parts = sys.argv[1:] or ["level", "corners", "mismatch"]
    out = []
    if "level" in parts:
        text, ok = level()
        out += ["cin level", text, ""]
    if "corners" in parts:
        out += ["trip fixture", corners(), ""]
    if "mismatch" in parts:
        text, sigma = mismatch()
        out += ["comparator mismatch", text]
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "tables.txt").write_text("\n".join(out) + "\n")
    print("\n".join(out))
