"""Sizing and block runs of rcosc_ramp with rcosc_bias: matched, cascoded I_R, I_C and I_D.

    python3 -m sizing.currents                 tables of the present netlists
    python3 -m sizing.currents --write         also rewrites netlist/rcosc_ramp.spice
    python3 -m sizing.currents --write --ctat-ic 0.375 --ctat-ir 0.4375
"""
import argparse
import math
import sys

import numpy as np

from sizing import deck, spice
from sizing.bias import resistor_chain, segments_for
from sizing.tables import device_table, lookup

NETLIST = spice.ROOT / "netlist" / "rcosc_ramp.spice"
BENCH = spice.ROOT / "benches" / "blocks" / "currents.sp"
RUNS = spice.BUILD / "currents"

I_C = 2.5e-6
M_RATIO = 5
UNITS_PER_IC = 8                   # pmos units of one I_C
UNIT = I_C / UNITS_PER_IC
DIODE_UNITS = 8                    # pmos units in each diode: the array's gates (about 20 pF a diode) settle with 8 units' gm in about 1 us
DUMP_UNITS = 9                     # dump bias, one unit above I_D
NMOS_UNITS_PER_ID = 4

# ctat shares of each output; the I_D feed takes the share of I_C so that the diodes cancel in I_C/I_D
CTAT_SHARE = {"ic": 6 / 16, "ir": 0.4775}

GM_ID = 8.0                        # every matched mirror, at the mismatch corner
MATCH_CORNER = ("ss", -40, 1.62)
SEEDS = range(1, 31)

# target sigma/mean of the two ratios, with room for the estimate of a 30-seed run
TARGET_IR_IC = 0.0045
TARGET_IC_ID = 0.0055
NMOS_SHARE_IC_ID = 0.15            # part of the I_C/I_D variance given to the nmos mirror

PMOS = "pfet_01v8_lvt"
NMOS = "nfet_01v8"
CASCODE_LENGTH = 0.35              # i_r cascode: the shortest lvt gate, for the least drain on cin
R_CASCODE_WIDTH = 8.4              # i_r cascode, two fingers on one shared drain
# i_c, i_d feed and diode cascodes: a long, wide gate in weak inversion for a high gm ro, since the
# array's drains hold about 100 fF each and the cascode's gain alone keeps them off the output swing
ARRAY_CASCODE = (1.0, 10.08)       # L, W in um
NMOS_CASCODE = ("nfet_01v8_lvt", 1.0, 2.0)
PTAT_DROP = 0.2                    # V across the gate resistor of the pmos cascodes at tt, 27 C
AREA_SIDE = 0.29
MIN_WIDTH = 0.42
VDDR = 1.42


def grid(value, step=0.01):
    return round(round(value / step) * step, 4)


def fet(name, drain, gate, source, body, device, length, width, reason, fingers=1):
    if fingers == 2:
        drain_area, drain_perimeter = AREA_SIDE * width / 2, width + 2 * AREA_SIDE
    else:
        drain_area, drain_perimeter = AREA_SIDE * width, 2 * (width + AREA_SIDE)
    area, perimeter = AREA_SIDE * width, 2 * (width + AREA_SIDE)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} l={length:g} "
            f"ad={drain_area:.4g} as={area:.4g} pd={drain_perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def cached_many(jobs):
    """Cached runs of (deck, folder) pairs, two ngspice processes at a time."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda job: spice.cached(*job), jobs))


# long-channel density at the mismatch corner

def density(device, length, process, temp, gm_id):
    """Drain current per unit W/L and V_GS where gm/ID equals gm_id, from a sweep at |V_DS| 0.9 V."""
    polarity = -1 if device.startswith("pfet") else 1
    width = 4.0
    inner = f"@m.xm.msky130_fd_pr__{device}"
    text = (f"density\n{spice.header(process, 'nom', temp, 1.8)}vd d 0 {polarity * 0.9}\nvg g 0 0\n"
            f"xm d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f".control\nset num_threads=1\nset wr_singlescale\nsave {inner}[id] {inner}[gm]\n"
            f"dc vg {'-1.6 0 0.002' if polarity < 0 else '0 1.6 0.002'}\n"
            f"wrdata sweep.dat {inner}[id] {inner}[gm]\n.endc\n.end\n")
    folder = RUNS / "density" / f"{device}_{length:g}_{process}_{temp}"
    spice.cached(text, folder)
    data = np.loadtxt(folder / "sweep.dat", ndmin=2)
    vgs, current, gm = np.abs(data[:, 0]), np.abs(data[:, 1]), np.abs(data[:, 2])
    order = np.argsort(vgs)
    vgs, current, gm = vgs[order], current[order], gm[order]
    ratio = gm / np.maximum(current, 1e-15)
    peak = int(np.argmax(ratio))
    index = peak + int(np.where(ratio[peak:] < gm_id)[0][0])
    return current[index] / (width / length), vgs[index]


# threshold mismatch from a 30-seed run of one mirror pair

PAIR = {PMOS: (4.0, 20.0), NMOS: (2.0, 20.0)}
MAX_LENGTH = 20.0                  # longest bin of the kit's models


def pair_mismatch(device):
    """Per-device sigma of the current, in % um, of a 1:1 mirror at gm/ID 8 at the mismatch corner."""
    process, temp, vdd = MATCH_CORNER
    width, length = PAIR[device]
    per_wl, _ = density(device, length, process, temp, GM_ID)
    current = per_wl * width / length
    pmos = device.startswith("pfet")
    rail = "vdd" if pmos else "0"
    body = (f"vdd vdd 0 {vdd}\n"
            + (f"ib g 0 {current}\n" if pmos else f"ib vdd g {current}\n")
            + f"xa g g {rail} {rail} sky130_fd_pr__{device} w={width} l={length} ad=1 as=1 pd=4 ps=4\n"
            + f"vm out 0 {0.9 if pmos else 0.7}\n"
            + f"xb out g {rail} {rail} sky130_fd_pr__{device} w={width} l={length} ad=1 as=1 pd=4 ps=4\n")
    inner = f"@m.xa.msky130_fd_pr__{device}"
    jobs = []
    for seed in SEEDS:
        text = (f"pair\n{spice.header(process, 'nom', temp, vdd, seed)}{body}.control\nset num_threads=1\nop\n"
                f"print i(vm) {inner}[gm] {inner}[id]\n.endc\n.end\n")
        jobs.append((text, RUNS / "pair" / device / f"seed{seed}"))
    ratios, gm_id = [], []
    for log in cached_many(jobs):
        found = {name: values[-1] for name, values in spice.printed(log).items()}
        ratios.append(abs(found["i(vm)"]) / abs(found[f"{inner}[id]"]))
        gm_id.append(abs(found[f"{inner}[gm]"] / found[f"{inner}[id]"]))
    sigma = float(np.std(ratios, ddof=1))
    per_device = sigma / math.sqrt(2) * math.sqrt(width * length)
    return {"sigma_pair": sigma, "per_device": per_device, "gm_id": float(np.mean(gm_id)),
            "avt_mv_um": per_device / np.mean(gm_id) * 1e3, "width": width, "length": length}


def size(ctat_ic=CTAT_SHARE["ic"], ctat_ir=CTAT_SHARE["ir"], pmos_sigma=None, nmos_sigma=None):
    """Unit sizes from the measured mismatch and the density at gm/ID 8 at the mismatch corner."""
    process, temp, _ = MATCH_CORNER
    pmos_sigma = pmos_sigma or pair_mismatch(PMOS)
    nmos_sigma = nmos_sigma or pair_mismatch(NMOS)
    kp = pmos_sigma["per_device"] * GM_ID / pmos_sigma["gm_id"]
    kn = nmos_sigma["per_device"] * GM_ID / nmos_sigma["gm_id"]

    # I_R/I_C: kp^2 (1/A_C + 1/(m A_C)); I_C/I_D: 2 kp^2/A_C + 2 kn^2/A_N
    area_ratio = kp ** 2 * (1 + 1 / M_RATIO) / TARGET_IR_IC ** 2
    area_pair = 2 * kp ** 2 / ((1 - NMOS_SHARE_IC_ID) * TARGET_IC_ID ** 2)
    area_ic = max(area_ratio, area_pair)
    area_id = 2 * kn ** 2 / (NMOS_SHARE_IC_ID * TARGET_IC_ID ** 2)

    units = {}
    for name, device, current, area in (("pmos", PMOS, UNIT, area_ic / UNITS_PER_IC),
                                         ("nmos", NMOS, I_C / NMOS_UNITS_PER_ID, area_id / NMOS_UNITS_PER_ID)):
        length = MAX_LENGTH
        for _ in range(3):
            stack = math.ceil(length / MAX_LENGTH - 1e-9)
            per_wl, _ = density(device, min(length / stack, MAX_LENGTH), process, temp, GM_ID)
            aspect = current / per_wl
            length = grid(math.sqrt(area / aspect), 0.5)
        stack = math.ceil(length / MAX_LENGTH - 1e-9)
        width = grid(area / length, 0.01)
        units[name] = (device, grid(length / stack, 0.01), width, stack)

    pmos_unit = units["pmos"]
    dump_length = 6.0
    dump_width = grid(DUMP_UNITS * pmos_unit[2] / (pmos_unit[1] * pmos_unit[3]) * dump_length)
    gate_ohms = PTAT_DROP / (DIODE_UNITS * UNIT)
    return {"units": units, "kp": kp, "kn": kn, "area_ic": area_ic, "area_id": area_id,
            "pmos_sigma": pmos_sigma, "nmos_sigma": nmos_sigma,
            "shares": {"ic": ctat_ic, "ir": ctat_ir, "feed": ctat_ic},
            "dump": (PMOS, dump_length, dump_width), "gate_resistor": (gate_ohms, segments_for(gate_ohms))}


def split(count, share, width):
    """Ptat and ctat units of one output: full units and one pair of odd widths for the remainder."""
    ctat = share * count
    full_ctat = int(math.floor(ctat + 1e-9))
    rest = ctat - full_ctat
    odd = grid(rest * width)
    if odd < MIN_WIDTH / 2:
        rest, odd = 0.0, 0.0
    elif odd < MIN_WIDTH:
        odd = MIN_WIDTH
    if odd > width - MIN_WIDTH / 2:
        full_ctat, rest, odd = full_ctat + 1, 0.0, 0.0
    elif odd > width - MIN_WIDTH:
        odd = grid(width - MIN_WIDTH)
    if odd == 0.0:
        return {"ptat": count - full_ctat, "ctat": full_ctat, "odd_ctat": 0.0, "odd_ptat": 0.0}
    return {"ptat": count - full_ctat - 1, "ctat": full_ctat, "odd_ctat": odd, "odd_ptat": grid(width - odd)}


def centroid(counts):
    """One row, mirror-symmetric about its centre; odd-width units sit at the centre."""
    half = {name: count // 2 for name, count in counts.items() if count >= 2}
    total = sum(half.values())
    slots = []
    for name, count in half.items():
        for index in range(count):
            slots.append(((index + 0.5) / count * total, name))
    left = [name for _, name in sorted(slots)]
    centre = [name for name, count in counts.items() if count % 2]
    return left + centre + left[::-1]


LABELS = {"P": "ptat diode", "Q": "ctat diode", "R": "i_r", "C": "i_c", "F": "i_d feed"}


def unit(name, drain, gate, rail, size, reason, width=None):
    """One matched unit, as a series stack of equal devices when its gate is longer than a bin."""
    device, length, unit_width, stack = size
    unit_width = width or unit_width
    lines = []
    for index in range(stack):
        source = rail if index == 0 else f"{name}S{index}"
        top = drain if index == stack - 1 else f"{name}S{index + 1}"
        lines.append(fet(f"{name}{chr(65 + index)}" if stack > 1 else name, top, gate, source, rail, device,
                         length, unit_width, reason if index == 0 else "stacked for a longer gate"))
    return lines


def netlist(sizes):
    psize, nsize = sizes["units"]["pmos"], sizes["units"]["nmos"]
    width = psize[2]
    counts = {"P": DIODE_UNITS, "Q": DIODE_UNITS}
    mixes = {}
    for key, output, count in (("R", "ir", M_RATIO * UNITS_PER_IC), ("C", "ic", UNITS_PER_IC),
                               ("F", "feed", UNITS_PER_IC)):
        mixes[key] = split(count, sizes["shares"][output], width)
        counts[key] = count
    order = centroid({key: counts[key] - (1 if mixes.get(key, {}).get("odd_ctat") else 0) for key in counts})
    order = [key for key in order]
    odd = [key for key in ("R", "C", "F") if mixes[key]["odd_ctat"]]
    middle = len(order) // 2
    order = order[:middle] + [f"{key}q" for key in odd] + [f"{key}p" for key in odd] + order[middle:]

    drains = {"P": "XP", "Q": "XQ", "R": "XR", "C": "XC", "F": "XF"}
    gates = {"P": "GP", "Q": "IRQ"}
    lines = [".subckt rcosc_ramp VDD VSS IRP IRQ VC CIN PH PHB",
             "* written by python3 -m sizing.currents --write: change the generator, not this file", ""]
    mix_text = ", ".join(f"{LABELS[key]} {mixes[key]['ptat']} ptat and {mixes[key]['ctat']} ctat units"
                         + (f" and one odd pair {mixes[key]['odd_ptat']:g}/{mixes[key]['odd_ctat']:g} um"
                            if mixes[key]["odd_ctat"] else "") for key in ("R", "C", "F"))
    lines += ["* pmos array, one row, common centroid between end dummies",
              "* " + " ".join(["D"] + [key[0] + ("'" if len(key) > 1 else "") for key in order] + ["D"]),
              "* P ptat diode, Q ctat diode, R i_r, C i_c, F i_d feed, ' odd width, D dummy",
              f"* {mix_text}"]
    reason = f"unit, gm/id {GM_ID:g} at ss, -40 C, area from the pair mismatch"
    lines += unit("PD0", "VDD", "VDD", "VDD", psize, "dummy")
    used = {key: {"ptat": 0, "ctat": 0} for key in counts}
    for index, key in enumerate(order):
        name = f"PA{index + 1}"
        base = key[0]
        if base in ("P", "Q"):
            lines += unit(name, drains[base], gates[base], "VDD", psize, f"{LABELS[base]} {reason}")
            continue
        mix = mixes[base]
        if len(key) > 1:
            gate, unit_width = ("IRQ", mix["odd_ctat"]) if key[1] == "q" else ("GP", mix["odd_ptat"])
            lines += unit(name, drains[base], gate, "VDD", psize, f"{LABELS[base]}, odd width sets the ctat share",
                          unit_width)
            continue
        kind = "ptat" if used[base]["ptat"] < mix["ptat"] and (
            used[base]["ctat"] >= mix["ctat"] or used[base]["ptat"] * mix["ctat"] <= used[base]["ctat"] * mix["ptat"]
        ) else "ctat"
        used[base][kind] += 1
        gate = "GP" if kind == "ptat" else "IRQ"
        lines += unit(name, drains[base], gate, "VDD", psize, f"{LABELS[base]} {kind} {reason}")
    lines += unit("PD1", "VDD", "VDD", "VDD", psize, "dummy")

    clength, cwidth = ARRAY_CASCODE
    lines += ["", "* pmos cascodes on one gate, the ptat diode's drain less its current times the gate resistor",
              "* the i_r cascode keeps the array's drain off cin; cin's swing after each trip reaches the array's",
              "* drain divided by the cascode's gain, so its width is a trade of that against its own drain on cin"]
    lines.append(fet("PKR", "CIN", "IRP", "XR", "VDD", PMOS, CASCODE_LENGTH, R_CASCODE_WIDTH,
                     "i_r cascode, w 8.4 cut the supply shift at ff, 85 C, code 2 from 0.61 to 0.41% (delay fixture)", fingers=2))
    lines.append(fet("PKC", "PC", "IRP", "XC", "VDD", PMOS, clength, cwidth,
                     "i_c cascode, weak inversion and l 1 for gain at the top of the ramp"))
    lines.append(fet("PKF", "NR", "IRP", "XF", "VDD", PMOS, clength, cwidth, "i_d feed cascode, as the i_c one"))
    lines.append(fet("PKP", "GP", "IRP", "XP", "VDD", PMOS, clength, cwidth, "ptat diode cascode, as the i_c one"))
    lines.append(fet("PKQ", "IRQ", "IRP", "XQ", "VDD", PMOS, clength, cwidth, "ctat diode cascode, as the i_c one"))
    ohms, segments = sizes["gate_resistor"]
    lines += resistor_chain("RG", "GP", "IRP", ohms, segments,
                            f"{PTAT_DROP:g} V at the ptat diode current sets the units' v_sd")
    lines[-segments:] = [line.replace(" vss sky130", " VSS sky130").replace("xRG", "XRG") for line in lines[-segments:]]

    lines += ["", "* discharge mirror, nfet_01v8 units under nfet_01v8_lvt cascodes on the same gate",
              "* order: dummy, out, diode, out, diode, diode, out, diode, out, dummy"]
    nreason = f"gm/id {GM_ID:g} at ss, -40 C, area from the pair mismatch"
    lines += unit("ND0", "VSS", "VSS", "VSS", nsize, "dummy")
    pattern = ["D", "R", "D", "R", "R", "D", "R", "D"][: 2 * NMOS_UNITS_PER_ID]
    for index, kind in enumerate(pattern):
        drain = "YD" if kind == "D" else "YR"
        label = "i_d" if kind == "D" else "i_d diode"
        lines += unit(f"NA{index + 1}", drain, "NR", "VSS", nsize, f"{label}, {nreason}")
    lines += unit("ND1", "VSS", "VSS", "VSS", nsize, "dummy")
    cdevice, clength, cwidth = NMOS_CASCODE
    lines.append(fet("NKR", "NR", "NR", "YR", "VSS", cdevice, clength, cwidth,
                     "diode cascode, its lower threshold leaves the units their v_ds"))
    lines.append(fet("NKV", "VC", "NR", "YV", "VSS", cdevice, clength, cwidth, "i_d cascode to vc"))
    lines.append(fet("NKM", "DUMP", "NR", "YM", "VSS", cdevice, clength, cwidth, "i_d cascode to the dump node"))

    lines += ["", "* steering",
              "* the i_d switches sit under their cascodes, where a gate at vddr still turns them fully on"]
    lines.append(fet("SC0", "VC", "PHB", "PC", "VDD", PMOS, 0.35, 1.0, "l=0.35 halves the charge it injects"))
    lines.append(fet("SC1", "DUMP", "PH", "PC", "VDD", PMOS, 0.35, 1.0, "steers i_c into the dump node"))
    lines.append(fet("SCD", "VC", "PH", "VC", "VDD", PMOS, 0.35, 0.5, "half-size dummy, cancels xsc0's charge"))
    lines.append(fet("SD0", "YV", "PHB", "YD", "VSS", NMOS, 0.15, 0.84, "small, carries i_d at a low v_ds"))
    lines.append(fet("SD1", "YM", "PH", "YD", "VSS", NMOS, 0.15, 0.84, "steers i_d from the dump node"))
    lines.append(fet("SDD", "YV", "PH", "YV", "VSS", NMOS, 0.15, 0.42, "half-size dummy, cancels xsd0's charge"))

    dump = sizes["dump"]
    lines += ["", "* dump replica",
              "* the bias is one unit above i_d so the diode never starves while i_d is drawn from it"]
    lines.append(fet("PB", "DUMP", "GP", "VDD", "VDD", *dump, f"{DUMP_UNITS} units' w/l on a short gate, unmatched"))
    lines.append(fet("NMR", "DUMP", "DUMP", "VSS", "VSS", NMOS, 4.0, 1.0, "holds the dump node near mid-swing"))
    lines += ["", ".ends rcosc_ramp"]
    return "\n".join(lines) + "\n"


# block runs of the bench deck with its control block replaced

def bench(corner, control, seed=None, vdd=None, temp=None):
    text = deck.build(BENCH, corner, temp, vdd, seed)
    head, _, rest = text.partition(".control")
    return head + ".control\nset num_threads=1\n" + control + "\n.endc\n.end\n"


def values(log):
    return {name: found[-1] for name, found in spice.printed(log).items()}


STATES = """op
print i(vvc) i(vcin) i(vmicmp) i(vmireg) i(vsup) @m.xramp.xpkf.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xramp.xpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xirpk1.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xbias.xirqk1.msky130_fd_pr__nfet_01v8_lvt[id]
alter vph dc = 0
alter vphb dc = {vddr}
op
print i(vvc)
"""


def sample(log):
    printed = spice.printed(log)
    return {"ic": printed["i(vvc)"][0], "id": -printed["i(vvc)"][1], "ir": printed["i(vcin)"][-1],
            "icmp": printed["i(vmicmp)"][-1], "ireg": printed["i(vmireg)"][-1],
            "feed": abs(printed["@m.xramp.xpkf.msky130_fd_pr__pfet_01v8_lvt[id]"][-1]),
            "dump": abs(printed["@m.xramp.xpb.msky130_fd_pr__pfet_01v8_lvt[id]"][-1]),
            "irp": printed["@m.xbias.xirpk1.msky130_fd_pr__nfet_01v8_lvt[id]"][-1],
            "irq": printed["@m.xbias.xirqk1.msky130_fd_pr__nfet_01v8_lvt[id]"][-1],
            "supply": -printed["i(vsup)"][0]}


def mismatch():
    jobs = [(bench("ss_cold", STATES.format(vddr=VDDR), seed), RUNS / "mismatch" / f"seed{seed}") for seed in SEEDS]
    rows = [sample(log) for log in cached_many(jobs)]
    table = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    table["ir/ic"] = table["ir"] / table["ic"]
    table["ic/id"] = table["ic"] / table["id"]
    return {key: (float(np.mean(value)), float(np.std(value, ddof=1) / np.mean(value))) for key, value in table.items()}


SUPPLY_CORNERS = ("tt", "ss_cold", "ff_hot")


def supply():
    """Output currents at 1.62 and 1.98 V with vc, cin and the feed's diode held."""
    jobs = []
    for corner in SUPPLY_CORNERS:
        for vdd in (1.62, 1.98):
            jobs.append((bench(corner, STATES.format(vddr=VDDR), vdd=vdd), RUNS / "supply" / f"{corner}_{vdd}"))
    logs = cached_many(jobs)
    rows = []
    for index, corner in enumerate(SUPPLY_CORNERS):
        low, high = sample(logs[2 * index]), sample(logs[2 * index + 1])
        rows.append((corner, {key: 100 * (high[key] - low[key]) / low[key] for key in low}))
    return rows


COMPLIANCE = (
    ("i_c up to vc", "ss_cold", 1.62, "vvc", 0.85, "charge", 1.2, +1),
    ("i_r up to cin", "ss_cold", 1.62, "vcin", 0.95, "charge", 1.15, +1),
    ("i_r up to cin", "ff_hot", 1.62, "vcin", 0.95, "charge", 1.15, +1),
    ("i_d down to vc", "ff_hot", 1.98, "vvc", 0.85, "discharge", 0.45, -1),
)


def compliance():
    """Edge where the output current has moved 1% from its value at the nominal level."""
    rows = []
    for label, corner, vdd, source, nominal, state, limit, direction in COMPLIANCE:
        steer = "" if state == "charge" else f"alter vph dc = 0\nalter vphb dc = {VDDR}\n"
        sweep = f"{steer}dc {source} 0.2 {vdd:g} 0.005\nwrdata sweep.dat i({source})\n"
        folder = RUNS / "compliance" / f"{source}_{corner}_{state}"
        spice.cached(bench(corner, sweep, vdd=vdd), folder)
        data = np.loadtxt(folder / "sweep.dat", ndmin=2)
        level, current = data[:, 0], np.abs(data[:, 1])
        reference = np.interp(nominal, level, current)
        moved = np.abs(current / reference - 1) > 0.01
        side = (level > nominal) if direction > 0 else (level < nominal)
        beyond = level[moved & side]
        edge = (beyond.min() if direction > 0 else beyond.max()) if beyond.size else math.nan
        rows.append((label, corner, vdd, limit, edge, (edge - limit) * direction))
    return rows


def cin_capacitance():
    """Capacitance that the ramp puts on cin, from the reactive current of the held source."""
    control = "alter vcin ac = 1\nac lin 1 1meg 1meg\nprint imag(i(vcin))\n"
    text = bench("tt", control).replace("vcin cin 0 0.95", "vcin cin 0 dc 0.95 ac 0")
    found = values(spice.cached(text, RUNS / "cin"))
    return abs(found["imag(i(vcin))"]) / (2 * math.pi * 1e6)


def budget():
    """Supply current of the ramp and of the reference at tt, in the charging state."""
    found = sample(spice.cached(bench("tt", STATES.format(vddr=VDDR)), RUNS / "budget"))
    ramp = found["ir"] + found["ic"] + found["feed"] + found["dump"] + found["irp"] + found["irq"]
    bias = found["supply"] - ramp - found["ireg"] + found["irp"] + found["irq"] + found["icmp"] + found["ireg"]
    return found, ramp, bias


def report(sizes):
    out = ["threshold mismatch from 30-seed runs of one 1:1 mirror pair at ss, -40 C, 1.62 V",
           f"{'device':16}{'W um':>7}{'L um':>7}{'gm/ID':>7}{'pair %':>8}{'A_VT mV um':>11}"]
    for key in ("pmos_sigma", "nmos_sigma"):
        pair = sizes[key]
        device = PMOS if key == "pmos_sigma" else NMOS
        out.append(f"{device:16}{pair['width']:7.2f}{pair['length']:7.2f}{pair['gm_id']:7.2f}"
                   f"{100 * pair['sigma_pair']:8.3f}{pair['avt_mv_um']:11.2f}")
    out += ["", f"gate area for sigma(I_R/I_C) {100 * TARGET_IR_IC:.2f}% and sigma(I_C/I_D) {100 * TARGET_IC_ID:.2f}% "
            f"at gm/ID {GM_ID:g}: {sizes['area_ic']:.0f} um2 of pmos per I_C, {sizes['area_id']:.0f} um2 of nmos per I_D"]
    out.append(f"{'unit':6}{'device':16}{'W um':>7}{'L um':>7}{'stack':>6}{'I uA':>8}{'gm/ID':>7}")
    for name, current in (("pmos", UNIT), ("nmos", I_C / NMOS_UNITS_PER_ID)):
        device, length, width, stack = sizes["units"][name]
        out.append(f"{name:6}{device:16}{width:7.2f}{length:7.2f}{stack:6d}{current * 1e6:8.4f}{GM_ID:7.1f}")
    shares = sizes["shares"]
    out.append(f"ctat shares: i_c {shares['ic']:.4f}, i_r {shares['ir']:.4f}, i_d feed {shares['feed']:.4f}")

    out += ["", "mismatch, 30 seeds at ss, -40 C, 1.62 V, vc 0.85 V, cin 0.95 V",
            f"{'quantity':10}{'mean':>12}{'sigma/mean %':>14}"]
    spread = mismatch()
    for key in ("ir", "ic", "id", "ir/ic", "ic/id", "icmp", "ireg", "irp", "irq"):
        mean, sigma = spread[key]
        unit_text = f"{mean * 1e6:10.4f} uA" if "/" not in key else f"{mean:13.4f}"
        out.append(f"{key:10}{unit_text:>12}{100 * sigma:14.3f}")

    out += ["", "supply shift, 1.62 to 1.98 V, outputs held, % of the 1.62 V value (limit 0.05%)",
            f"{'corner':9}" + "".join(f"{key:>8}" for key in ("ir", "ic", "id", "feed", "icmp", "ireg"))]
    for corner, shifts in supply():
        out.append(f"{corner:9}" + "".join(f"{shifts[key]:8.3f}" for key in ("ir", "ic", "id", "feed", "icmp", "ireg")))

    out += ["", "compliance, 1% change from the nominal level",
            f"{'output':16}{'corner':9}{'vdd':>6}{'needed V':>9}{'edge V':>8}{'margin mV':>10}"]
    for label, corner, vdd, limit, edge, margin in compliance():
        out.append(f"{label:16}{corner:9}{vdd:6.2f}{limit:9.3f}{edge:8.3f}{1e3 * margin:10.0f}")

    out += ["", f"ramp capacitance on cin at tt: {cin_capacitance() * 1e15:.1f} fF (budget 3 fF)"]
    found, ramp, bias = budget()
    out += ["", "current at tt, 1.8 V (uA)",
            f"I_R {found['ir'] * 1e6:.3f}, I_C {found['ic'] * 1e6:.3f}, I_D feed {found['feed'] * 1e6:.3f}, "
            f"dump bias {found['dump'] * 1e6:.3f}, ptat diode {found['irp'] * 1e6:.3f}, ctat diode {found['irq'] * 1e6:.3f}",
            f"ramp {ramp * 1e6:.2f} (limit 22), reference with its sinks {bias * 1e6:.2f} (limit 10), "
            f"icmp {found['icmp'] * 1e6:.3f}, ireg {found['ireg'] * 1e6:.3f}"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    parser.add_argument("--ctat-ic", type=float, default=CTAT_SHARE["ic"])
    parser.add_argument("--ctat-ir", type=float, default=CTAT_SHARE["ir"])
    args = parser.parse_args(argv)
    sizes = size(args.ctat_ic, args.ctat_ir)
    if args.write:
        NETLIST.write_text(netlist(sizes))
    print(report(sizes), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
