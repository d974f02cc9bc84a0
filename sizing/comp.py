"""Comparator sizing: the cin level from the gm/ID tables, and delays, trip offset and mismatch from the trip fixture.

    python3 -m sizing.comp [level] [corners] [mismatch] [shares]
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

# device groups for the offset breakdown
GROUPS = {
    "bias": ("XPB", "XPBN", "XNB"),
    "input": ("XN1", "XPLA", "XPLB"),
    "pair": ("XNA", "XNBB"),
    "tail": ("XNTA", "XNTB"),
    "diodes": ("XPDA", "XPDB"),
    "cross": ("XPCA", "XPCB"),
    "mirror": ("XP3", "XP4", "XN4", "XN5"),
    "inverters": ("XI1P", "XI1N", "XI2P", "XI2N"),
}
DEVICE = re.compile(r"(?m)^(X\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+)")
GATE_STEP = 2e-3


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


def threshold_sigma(device, width, length):
    """Threshold sigma of one device in volts, as the kit's mismatch model draws it."""
    text = (spice.COMBINED / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", text)
    sigma = float(match.group(1)) / (width * length) ** 0.5
    # nfet_01v8 draws its mismatch inside the size-scaled threshold shift, so small devices match far worse than A_VT says
    if device == "nfet_01v8":
        sigma *= (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return sigma


def shares(corner="ss_cold"):
    """Offset per device from the trip shift for a small gate step, weighted by the device's threshold sigma.

    Mismatch in the kit is a threshold shift alone, so the shares add in quadrature to the seeded sigma.
    """
    netlist = (spice.ROOT / "netlist" / "rcosc_comp.spice").read_text()
    devices = DEVICE.findall(netlist)
    stepped = DEVICE.sub(lambda m: f"V{m[1]} G{m[1]} {m[3]} 0\n{m[1]} {m[2]} G{m[1]} {m[4]} {m[5]} sky130_fd_pr__{m[6]} w={m[7]} l={m[8]}",
                         netlist)
    text = deck.build(FIXTURE, corner, None, VDDR[corner], None)
    text = text.replace(netlist, stepped)
    head, _, _ = text.partition(".control")
    lines = [".control", "set num_threads=1", "option method=gear", "save v(phr) v(vddr) v(dcx)"]
    for name, *_ in [("none",)] + devices:
        if name != "none":
            lines.append(f"alter @v.xcomp.v{name.lower()}[dc]={GATE_STEP}")
        lines += ["dc vdcx -0.8 0.8 0.001", "let halfv = 0.5*mean(v(vddr))", "set half = $&halfv",
                  "meas dc trip find v(dcx) when v(phr)=$half fall=1", f"echo \"trip_{name.lower()} = $&trip\""]
        if name != "none":
            lines.append(f"alter @v.xcomp.v{name.lower()}[dc]=0")
    text = head + "\n".join(lines) + "\n.endc\n.end\n"
    found = spice.measures(spice.cached(text, RUNS / f"shares_{corner}"))
    share = {}
    for name, _, _, _, _, device, width, length in devices:
        sensitivity = (found[f"trip_{name.lower()}"] - found["trip_none"]) * 1e-6 / GATE_STEP
        share[name] = sensitivity * threshold_sigma(device, float(width), float(length))
    rows = [f"{'group':10}{'sigma nA':>9}", *(f"{group:10}{sum(share[n] ** 2 for n in names if n in share) ** 0.5 * 1e9:9.1f}"
                                             for group, names in GROUPS.items())]
    rows.append(f"{'total':10}{sum(value ** 2 for value in share.values()) ** 0.5 * 1e9:9.1f}")
    rows.append("  ".join(f"{name} {value * 1e9:.1f}" for name, value in share.items()))
    return "\n".join(rows)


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
    if "shares" in parts:
        out += ["offset by device group, ss_cold", shares()]
    if "mismatch" in parts:
        text, sigma = mismatch()
        out += ["comparator mismatch", text]
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "tables.txt").write_text("\n".join(out) + "\n")
    print("\n".join(out))
