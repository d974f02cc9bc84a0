"""Block runs and plan tables of the core: rcosc_gm, rcosc_ramp and the integrating capacitor.

    python3 -m sizing.core            temperature terms, corners, trim, headroom and charge per trip
    python3 -m sizing.core --delay sweep    also takes the comparator delay at tt, -40 and 85 C
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sizing import bias
from sizing import deck as hand
from sizing import spice
from thistle import measure

OUT = spice.BUILD / "core"
RUNS = OUT / "sizing"
NETLIST = spice.ROOT / "netlist"
TOP = NETLIST / "rcosc.spice"
GM = NETLIST / "rcosc_gm.spice"
LOOP = spice.ROOT / "benches" / "blocks" / "core_loop.sp"
LOOP_SKIP = 3
LOOP_CLEAN = 0.01
INJECT = spice.ROOT / "benches" / "blocks" / "core_inject.sp"

TEMPS = (-40, -10, 27, 55, 85)
CODES = tuple(range(32))
PROCESSES = ("tt", "ss", "ff")
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
CORNER_OF = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}
EXTREMES = {"ss_cold": ("ss", -40, 1.62), "ff_hot": ("ff", 85, 1.98)}
HEADROOM = (("ss", -40, 1.62), ("ff", 85, 1.62), ("ff", 85, 1.98), ("tt", 27, 1.8))
TARGET_MHZ = 8.0
CENTRE_MHZ = 7.75
UNTRIMMED = 16

# function row at code 16
FUNCTION_MIN_MHZ, FUNCTION_MAX_MHZ = 5.6, 10.4

# trim
RANGE_LOW, RANGE_HIGH = 0.75, 1.35
STEP_LIMIT = 2.3

# headroom needs
V_SB_LIMIT = 0.50
M1_MARGIN = 0.05
IC_SOURCE_NEED = 0.5
COMPLIANCE_TOLERANCE = 0.01

# bias mix: ptat units of each 16-unit output, as in rcosc_bias
UNITS = bias.UNITS_PER_OUTPUT
IRR_PTAT = bias.PTAT_UNITS["IRR"]
IRC_PTAT = bias.PTAT_UNITS["IRC"]

# res_high_po temperature terms from the kit's model card
RES_TC1, RES_TC2 = 0.514e-3, 1.22e-6

# cap_mim_m3_1 area capacitance and width offset at each passives corner, from the kit's parameters
CAP_PARAMETERS = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}

# second review: ctat share that nulls the slope, and the curvature it was said to add
REVIEW_SLOPE = -285.0
REVIEW_QUADRATIC = 0.95


def label(process, temp, vdd):
    return f"{process}_{temp:g}_{vdd:g}"


def used_temperature(log, temp):
    found = re.findall(r"Doing analysis at TEMP = ([-\d.]+)", log)
    if not found or any(abs(float(value) - temp) > 1e-6 for value in found):
        raise spice.SpiceError(f"the run did not use {temp} C (log says {found[:3]})")


def cached(deck, folder, temp):
    """spice.cached, with the check that the run used its temperature."""
    log = spice.cached(deck, folder)
    used_temperature(log, temp)
    return log


def in_pairs(function, jobs):
    """Call function on each job with at most two ngspice runs at a time."""
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def leaves(names):
    return "".join((NETLIST / f"{name}.spice").read_text() for name in names)


def bits(code):
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def fit(temps, values, reference=27.0):
    """Linear (ppm/K) and quadratic (ppm/K2) parts of values, taken as fractions about their reference value."""
    x = np.array(temps, float) - reference
    y = np.asarray(values, float)
    quadratic, linear, _ = np.polyfit(x, y, 2)
    return linear * 1e6, quadratic * 1e6


def fit_ratio(temps, values, reference=27.0):
    values = np.asarray(values, float)
    return fit(temps, values / np.interp(reference, temps, values) - 1.0, reference)


def after_tilt(temps, deviations):
    """Largest deviation left after the best straight line through the reference point, in the same unit."""
    x = np.array(temps, float) - 27.0
    y = np.asarray(deviations, float)

    def worst(slope):
        return float(np.max(np.abs(y - slope * x)))

    bound = 4 * np.max(np.abs(y)) / np.min(np.abs(x[x != 0])) + 1e-12
    low, high = -bound, bound
    for _ in range(200):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if worst(first) < worst(second):
            high = second
        else:
            low = first
    return worst(0.5 * (low + high))


# ramp currents and the comparator's input level, from rcosc_bias, rcosc_ramp and rcosc_comp

CURRENTS = """.control
set num_threads=1
op
let vcin = v(cinc)
print vcin v(vtga)
print @m.xba.xircp1.msky130_fd_pr__nfet_01v8[id] @m.xba.xircc1.msky130_fd_pr__nfet_01v8[id]
print i(vmirc) i(vmirr)
alter vcina dc = $&vcin
alter vcinb dc = $&vcin
op
let ir = i(vcina)
let ic = i(vvca)
let id = i(vvcb)
print ir ic id
dc vvca 0 {vdd} 5m
wrdata charge.dat i(vvca)
dc vvcb 0 {vdd} 5m
wrdata discharge.dat i(vvcb)
dc vcina 0 {vdd} 5m
wrdata reference.dat i(vcina)
.endc
"""


def currents_deck(process, temp, vdd):
    return f"""rcosc_ramp currents
{spice.header(process, PASSIVES[process], temp, vdd)}{leaves(["rcosc_bias", "rcosc_ramp", "rcosc_comp"])}
vsup sup 0 {vdd}
rsup sup vdd 10
vph hi 0 {vdd}

* charging copy, with the comparator on its bias for the input level
xba vdd 0 irca irra icmpa vtga rcosc_bias
vmirc irca ircr 0
vmirr irra irrr 0
xra vdd 0 ircr irrr vca cina hi 0 rcosc_ramp
xca vdd 0 cinc icmpa pha phba rcosc_comp
cwc cinc 0 2f
vvca vca 0 {0.45 * vdd}
vcina cina 0 {vdd - 0.5}

* discharging copy
xbb vdd 0 ircb irrb icmpb vtgb rcosc_bias
xrb vdd 0 ircb irrb vcb cinb 0 hi rcosc_ramp
xlb icmpb icmpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
vvcb vcb 0 {0.45 * vdd}
vcinb cinb 0 {vdd - 0.5}
{CURRENTS.format(vdd=vdd)}.end
"""


def currents(process, temp, vdd):
    folder = RUNS / "currents" / label(process, temp, vdd)
    found = spice.printed(cached(currents_deck(process, temp, vdd), folder, temp))
    curves = {}
    for name in ("charge", "discharge", "reference"):
        data = spice.read_columns(folder / f"{name}.dat", ["i"])
        curves[name] = (data["x"], np.abs(data["i"]))
    return {
        "vdd": vdd, "vcin": found["vcin"][0], "vtg": found["v(vtga)"][0],
        "i_r": found["ir"][0], "i_c": found["ic"][0], "i_d": -found["id"][0],
        "irc": -found["i(vmirc)"][0], "irr": -found["i(vmirr)"][0],
        "ptat_unit": found["@m.xba.xircp1.msky130_fd_pr__nfet_01v8[id]"][0],
        "ctat_unit": found["@m.xba.xircc1.msky130_fd_pr__nfet_01v8[id]"][0],
        **curves,
    }


def compliance(curve, reference, rising):
    """Voltage at which a source's current first leaves 1% of its value at the reference voltage."""
    volts, amps = curve
    at = np.interp(reference, volts, amps)
    bad = np.abs(amps / at - 1.0) > COMPLIANCE_TOLERANCE
    if rising:
        above = np.nonzero(bad & (volts > reference))[0]
        return float(volts[above[0]]) if above.size else float(volts[-1])
    below = np.nonzero(bad & (volts < reference))[0]
    return float(volts[below[-1]]) if below.size else float(volts[0])


# dc sweeps of rcosc_gm, well at vss (upper trip) and at v_s (lower trip), every code at once

M1_PATH = "@m.{inst}.xm1.msky130_fd_pr__nfet_01v8_lvt[{q}]"


def gm_deck(process, temp, vdd, vcin, vtg):
    lines = ["rcosc_gm sweep", spice.header(process, PASSIVES[process], temp, vdd) + leaves(["rcosc_gm"]),
             f"vsup vdd 0 {vdd}", f"vhi hi 0 {vdd}", f"vtgs vtgs 0 {vtg:.4f}", "rtg vtgs vtg 1k",
             f"vcin cin 0 {vcin:.4f}", "vvc vc 0 0.8"]
    saves = []
    for code in CODES:
        pins = " ".join("hi" if bit else "0" for bit in bits(code))
        for state, (ph, phb) in (("h", ("hi", "0")), ("l", ("0", "hi"))):
            inst = f"xg{code}{state}"
            lines.append(f"vm{code}{state} cin d{code}{state} 0")
            lines.append(f"{inst} vdd 0 vc d{code}{state} {ph} {phb} vtg {pins} rcosc_gm")
            saves.append(f"i(vm{code}{state})")
            saves.append(f"v({inst}.vs)")
            for quantity in ("vth", "vdsat"):
                saves.append(M1_PATH.format(inst=inst, q=quantity))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(saves),
              "dc vvc 0.4 1.3 1m", "wrdata sweep.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


class Trips:
    """Trip levels of one code and well state, read off the dc sweep at any current."""

    def __init__(self, vc, current, vs, vth, vdsat):
        keep = np.concatenate(([True], np.diff(current) > 0))
        keep &= current > 0
        self.vc, self.current = vc[keep], current[keep]
        self.vs, self.vth, self.vdsat = vs[keep], vth[keep], vdsat[keep]

    def at(self, amps, what="vc"):
        if not self.current[0] < amps < self.current[-1]:
            raise ValueError(f"{amps * 1e6:.3f} uA lies outside the sweep")
        return float(np.interp(amps, self.current, getattr(self, what)))


def gm_sweep(process, temp, vdd, vcin, vtg):
    text, saves = gm_deck(process, temp, vdd, vcin, vtg)
    folder = RUNS / "gm" / label(process, temp, vdd)
    cached(text, folder, temp)
    data = np.loadtxt(folder / "sweep.dat", ndmin=2)
    if data.shape[1] != 1 + len(saves):
        raise spice.SpiceError(f"{folder}: {data.shape[1]} columns for {len(saves)} vectors")
    vc = data[:, 0]
    column = {name: data[:, 1 + index] for index, name in enumerate(saves)}
    out = {}
    for code in CODES:
        for state in "hl":
            inst = f"xg{code}{state}"
            out[(code, state)] = Trips(vc, column[f"i(vm{code}{state})"], column[f"v({inst}.vs)"],
                                       column[M1_PATH.format(inst=inst, q="vth")],
                                       column[M1_PATH.format(inst=inst, q="vdsat")])
    return out


# comparator delay in the running loop, and the charge per trip from the core's own bench

def loop_run(process, temp, vdd):
    """Periods of the whole circuit at code 16 and the extremes of VC over them."""
    text = hand.build(LOOP, CORNER_OF[process], temp, vdd)
    folder = RUNS / "loop" / label(process, temp, vdd)
    cached(text, folder, temp)
    wave = measure.read_wrdata(folder / "loop.dat", ["vc", "ph", "clk"])
    time = wave["time"]
    rises = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    spans = np.diff(rises)[LOOP_SKIP:]
    start = rises[LOOP_SKIP] if rises.size > LOOP_SKIP else time[-1] / 2
    after = time > start
    clean = spans.size >= 3 and np.ptp(spans) < LOOP_CLEAN * np.mean(spans)
    return {"periods": spans, "clean": bool(clean), "vc_max": float(np.max(wave["vc"][after])),
            "vc_min": float(np.min(wave["vc"][after]))}


def inject(process, temp, vdd, vcin, vstart):
    """Jumps of VC at each trip from least-squares lines through 20 ns of the ramp on each side."""
    text = hand.build(INJECT, CORNER_OF[process], temp, vdd)
    old = ".param vcin=1.28 vcstart=0.87"
    if old not in text:
        raise spice.SpiceError(f"{INJECT} no longer sets {old!r}")
    text = text.replace(old, f".param vcin={vcin:.4f} vcstart={vstart:.4f}")
    folder = RUNS / "inject" / label(process, temp, vdd)
    cached(text, folder, temp)
    wave = measure.read_wrdata(folder / "inject.dat", ["vc", "ph", "i"])
    time, vc = wave["time"], wave["vc"]
    lower = measure.crossings(time, wave["ph"], vdd / 2, "rise")[1]
    upper = measure.crossings(time, wave["ph"], vdd / 2, "fall")[1]

    def line(start, stop):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 20:
            raise measure.MeasureError(f"{folder}: too few points between {start} and {stop}")
        return np.polyfit(time[inside], vc[inside], 1)

    def jump(edge):
        return np.polyval(line(edge + 4e-9, edge + 24e-9), edge) - np.polyval(line(edge - 23e-9, edge - 3e-9), edge)

    inside = (time >= lower + 4e-9) & (time <= upper - 3e-9)
    current = -np.trapezoid(wave["i"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    capacitance = current / line(lower + 4e-9, upper - 3e-9)[0]
    return {"q_h": jump(upper) * capacitance, "q_l": -jump(lower) * capacitance, "c_vc": capacitance,
            "i_c": current}


# capacitor

def cap_geometry():
    line = re.search(r"(?m)^xcint .*$", TOP.read_text()).group(0)
    return (float(re.search(r"\bw=([\d.]+)", line).group(1)), float(re.search(r"\bl=([\d.]+)", line).group(1)))


def cap_value(width, length, passives="nom"):
    area, offset = CAP_PARAMETERS[passives]
    return area * (width + offset) * (length + offset)


def square_side(farads, passives="nom"):
    area, offset = CAP_PARAMETERS[passives]
    return math.sqrt(farads / area) - offset


# one operating point of the core

class Point:
    def __init__(self, process, temp, vdd):
        self.process, self.temp, self.vdd = process, temp, vdd
        self.flow = self.sweep = self.charge = None
        self.delay = None
        self.delay_source = "none"

    @property
    def key(self):
        return (self.process, self.temp, self.vdd)

    def run_currents(self):
        self.flow = currents(*self.key)

    def run_sweep(self):
        self.sweep = gm_sweep(*self.key, self.flow["vcin"], self.flow["vtg"])

    def trips(self, code, amps=None):
        amps = self.flow["i_r"] if amps is None else amps
        high, low = self.sweep[(code, "h")], self.sweep[(code, "l")]
        return {"vrh": high.at(amps), "vrl": low.at(amps), "vs": high.at(amps, "vs"),
                "vdsat": high.at(amps, "vdsat"), "dvth": high.at(amps, "vth") - low.at(amps, "vth"),
                "ohms": high.at(amps, "vs") / amps}

    def run_inject(self):
        self.charge = inject(*self.key, self.flow["vcin"], self.trips(UNTRIMMED)["vrh"])


def swing_at(point, amps, ohms):
    """Swing and its threshold part at a chain resistance between codes, interpolated in ln R."""
    rows = [point.trips(code, amps) for code in CODES]
    resistance = np.log([row["ohms"] for row in rows])
    order = np.argsort(resistance)
    swing = np.log([rows[index]["vrh"] - rows[index]["vrl"] for index in order])
    threshold = np.array([rows[index]["dvth"] for index in order])
    target = math.log(ohms)
    ends = resistance[order][0], resistance[order][-1]
    if ends[0] <= target <= ends[1]:
        return (math.exp(np.interp(target, resistance[order], swing)),
                float(np.interp(target, resistance[order], threshold)))

    # a few percent past code 0 or 31, from quadratics through the codes
    if not ends[0] - 0.1 <= target <= ends[1] + 0.1:
        raise ValueError(f"{ohms:.0f} ohm lies too far outside the trim range")
    return (math.exp(np.polyval(np.polyfit(resistance[order], swing, 2), target)),
            float(np.polyval(np.polyfit(resistance[order], threshold, 2), target)))


class Model:
    """T = C dV (1/I_C + 1/I_D) + q_h/I_D + q_l/I_C + t_pH (1 + I_C/I_D) + t_pL (1 + I_D/I_C)."""

    def __init__(self, points, mim):
        self.points, self.mim = points, mim
        width, length = cap_geometry()
        self.drawn = {passives: cap_value(width, length, passives) for passives in CAP_PARAMETERS}

    def capacitance(self, point):
        """Drawn MIM at the point's passives plus the parasitic that core_inject found at 27 C, 1.8 V.

        The kit's cap_mim_m3_1 has no temperature term, so C is held over temperature."""
        passives = PASSIVES[point.process]
        measured = self.points[(point.process, 27, 1.8)].charge["c_vc"]
        return self.mim * self.drawn[passives] / self.drawn["nom"] + measured - self.drawn[passives]

    def charge_point(self, point):
        if point.charge is not None:
            return point
        return self.points[(point.process, 27, 1.8)]

    def currents(self, point, mix=None):
        flow = point.flow
        i_r, i_c, i_d = flow["i_r"], flow["i_c"], flow["i_d"]
        if mix is not None:
            ptat, ctat = flow["ptat_unit"], flow["ctat_unit"]
            present_r = IRR_PTAT * ptat + (UNITS - IRR_PTAT) * ctat
            present_c = IRC_PTAT * ptat + (UNITS - IRC_PTAT) * ctat
            share_r, share_c = mix
            scale_r = UNITS * ((1 - share_r) * ptat + share_r * ctat) / present_r
            scale_c = UNITS * ((1 - share_c) * ptat + share_c * ctat) / present_c
            i_r, i_c, i_d = i_r * scale_r, i_c * scale_c, i_d * scale_c
        return i_r, i_c, i_d

    def parts(self, point, code, mix=None):
        i_r, i_c, i_d = self.currents(point, mix)
        trips = point.trips(code, i_r)
        ramp = self.capacitance(point) * (trips["vrh"] - trips["vrl"]) * (1 / i_c + 1 / i_d)
        charge = self.charge_point(point).charge
        injected = charge["q_h"] / i_d + charge["q_l"] / i_c
        t_ph, t_pl = point.delay
        delay = t_ph * (1 + i_c / i_d) + t_pl * (1 + i_d / i_c)
        return {"ramp": ramp, "inject": injected, "delay": delay, "total": ramp + injected + delay,
                "i_r": i_r, "i_c": i_c, "i_d": i_d, **trips}

    def period(self, point, code, mix=None):
        return self.parts(point, code, mix)["total"]

    def frequency(self, point, code, mix=None):
        return 1e-6 / self.period(point, code, mix)


def centred_mim(points, present_mim):
    """MIM value that puts code 16 at 7.75 MHz at tt, 27 C, 1.8 V."""
    point = points[("tt", 27, 1.8)]
    trial = Model(points, present_mim)
    parts = trial.parts(point, UNTRIMMED)
    per_farad = parts["ramp"] / trial.capacitance(point)
    parasitic = trial.capacitance(point) - present_mim
    wanted = 1e-6 / CENTRE_MHZ - parts["inject"] - parts["delay"]
    return wanted / per_farad - parasitic


# temperature terms

def terms(model, process, code, mix=None):
    """Each term of the period's temperature drift at one code, as a fraction of the period at 27 C."""
    reference = model.points[(process, 27, 1.8)]
    base = model.parts(reference, code, mix)
    i_0 = base["i_r"]
    r_0 = base["ohms"]
    swing_0, _ = swing_at(reference, i_0, r_0)
    share = base["ramp"] / base["total"]
    rows = {name: [] for name in ("R_B", "w TC(R)", "(w-1) TC(I)", "M1 threshold", "M1 overdrive", "I_R/I_C",
                                   "injection", "delay", "sum", "exact")}
    w_values = []
    for temp in TEMPS:
        point = model.points[(process, temp, 1.8)]
        now = model.parts(point, code, mix)
        i_t, r_t = now["i_r"], now["ohms"]
        swing_r, _ = swing_at(reference, i_0, r_t)
        swing_i, threshold_i = swing_at(reference, i_t, r_t)
        swing_t = now["vrh"] - now["vrl"]
        rows["R_B"].append(r_t / r_0 - 1)
        r_term = math.log(swing_r / swing_0)
        w_values.append(r_term / math.log(r_t / r_0) if abs(r_t / r_0 - 1) > 1e-4 else math.nan)
        current_term = math.log(swing_i / swing_0) - r_term - math.log(i_t / i_0)
        m1_term = math.log(swing_t / swing_i)
        threshold_term = (now["dvth"] - threshold_i) / math.sqrt(swing_t * swing_i)
        ratio_now = (i_t / now["i_c"]) * (1 + now["i_c"] / now["i_d"])
        ratio_base = (i_0 / base["i_c"]) * (1 + base["i_c"] / base["i_d"])
        ratio_term = math.log(ratio_now / ratio_base)
        rows["w TC(R)"].append(share * r_term)
        rows["(w-1) TC(I)"].append(share * current_term)
        rows["M1 threshold"].append(share * threshold_term)
        rows["M1 overdrive"].append(share * (m1_term - threshold_term))
        rows["I_R/I_C"].append(share * ratio_term)
        rows["injection"].append((now["inject"] - base["inject"]) / base["total"])
        rows["delay"].append((now["delay"] - base["delay"]) / base["total"])
        rows["exact"].append(now["total"] / base["total"] - 1)
    names = [name for name in rows if name not in ("sum", "exact", "R_B")]
    rows["sum"] = [sum(rows[name][index] for name in names) for index in range(len(TEMPS))]
    return rows, float(np.nanmean(w_values)), share


def format_terms(rows):
    out = [f"{'term':16}" + "".join(f"{temp:>8} C" for temp in TEMPS) + f"{'linear':>9}{'quad':>8}",
           f"{'':16}" + "".join(f"{'ppm':>10}" for _ in TEMPS) + f"{'ppm/K':>9}{'ppm/K2':>8}"]
    for name, values in rows.items():
        linear, quadratic = fit(TEMPS, values)
        out.append(f"{name:16}" + "".join(f"{value * 1e6:10.0f}" for value in values)
                   + f"{linear:9.1f}{quadratic:8.3f}")
    return out


def drift_of(model, process, code, mix=None):
    frequencies = {temp: model.frequency(model.points[(process, temp, 1.8)], code, mix) for temp in TEMPS}
    deviations = [frequencies[temp] / frequencies[27] - 1 for temp in TEMPS]
    linear, quadratic = fit(TEMPS, [1 / (1 + value) - 1 for value in deviations])
    return frequencies, measure.drift(frequencies), linear, quadratic, 100 * after_tilt(TEMPS, deviations)


def null_share(model, process, code, share_r):
    """CTAT share of I_C that nulls the period's linear part at one code, for a given CTAT share of I_R."""
    def slope(share_c):
        return drift_of(model, process, code, (share_r, share_c))[2]
    low, high = 0.0, 1.0
    if slope(low) * slope(high) > 0:
        return math.nan
    for _ in range(30):
        mid = 0.5 * (low + high)
        if slope(low) * slope(mid) <= 0:
            high = mid
        else:
            low = mid
    return 0.5 * (low + high)


# bias alone, from sizing.bias's own deck

def bias_alone(process, temp):
    text = bias.deck(bias.OPERATING, process, temp, 1.8, (NETLIST / "rcosc_bias.spice").read_text())
    found = spice.printed(cached(text, RUNS / "bias" / label(process, temp, 1.8), temp))
    return {port: found[f"i(vm{port.lower()})"][0] for port in bias.OUTPUTS}


# report

def verdict(ok):
    return "ok" if ok else "FAIL"


def collect(delay_keys):
    keys = {(process, temp, 1.8) for process in PROCESSES for temp in TEMPS}
    keys |= set(EXTREMES.values()) | set(HEADROOM)
    points = {key: Point(*key) for key in sorted(keys)}
    in_pairs(lambda point: point.run_currents(), [(point,) for point in points.values()])
    in_pairs(lambda point: point.run_sweep(), [(point,) for point in points.values()])
    charged = [points[key] for key in sorted({(process, temp, 1.8) for process in PROCESSES for temp in TEMPS}
                                              | set(EXTREMES.values()))]
    in_pairs(lambda point: point.run_inject(), [(point,) for point in charged])

    delays = dict(in_pairs(lambda key: (key, loop_run(*key)), [(key,) for key in delay_keys]))
    return points, delays


def set_delays(points, delays):
    """Comparator term of every point from the whole-circuit periods, less the core's ramp and injection.

    The loop's trips sit off the static ones (comparator offset and delay together), so each run's excess
    period is split evenly over the four delay slots. A point with its own run takes its own excess; every
    other point takes a fit over temperature through the tt runs (an input, labelled tt fit)."""
    for point in points.values():
        point.delay, point.delay_source = (0.0, 0.0), "none"
    width, length = cap_geometry()
    core_only = Model(points, cap_value(width, length))
    excess = {key: float(np.mean(run["periods"])) - core_only.period(points[key], UNTRIMMED)
              for key, run in delays.items() if run["clean"]}
    at_tt = sorted((key[1], value) for key, value in excess.items() if key[0] == "tt" and key[2] == 1.8)
    if not at_tt:
        for point in points.values():
            point.delay, point.delay_source = (2.0e-9, 2.0e-9), "input 2 ns"
        return excess
    temps, values = (np.array(column) for column in zip(*at_tt))
    fitted = np.polyfit(temps, values, min(2, len(temps) - 1))
    for key, point in points.items():
        if key in excess:
            point.delay, point.delay_source = (excess[key] / 4, excess[key] / 4), "run"
        else:
            value = float(np.polyval(fitted, key[1]))
            point.delay, point.delay_source = (value / 4, value / 4), "tt fit"
    return excess


def report(delay_keys=()):
    points, delays = collect(delay_keys)
    excess = set_delays(points, delays)
    width, length = cap_geometry()
    present = Model(points, cap_value(width, length))
    mim = centred_mim(points, present.mim)
    model = Model(points, mim)
    out = []

    # model against the present capacitor
    tt = points[("tt", 27, 1.8)]
    parts = present.parts(tt, UNTRIMMED)
    out += ["core model at tt, 27 C, 1.8 V, code 16",
            f"I_R {parts['i_r'] * 1e6:.3f} uA, I_C {parts['i_c'] * 1e6:.3f} uA, I_D {parts['i_d'] * 1e6:.3f} uA, "
            f"CIN {tt.flow['vcin']:.3f} V, VTG {tt.flow['vtg']:.3f} V",
            f"V_RH {parts['vrh']:.4f} V, V_RL {parts['vrl']:.4f} V, swing {1e3 * (parts['vrh'] - parts['vrl']):.2f} mV, "
            f"V_SB {parts['vs']:.3f} V, R {parts['ohms'] / 1e3:.2f} kohm",
            f"C at VC {present.capacitance(tt) * 1e12:.4f} pF (cap_mim_m3_1 w={width:g} l={length:g}, "
            f"{present.mim * 1e12:.4f} pF drawn)",
            f"period {parts['total'] * 1e9:.2f} ns: ramp {parts['ramp'] * 1e9:.2f}, injection "
            f"{parts['inject'] * 1e9:.3f}, delay {parts['delay'] * 1e9:.2f} "
            f"(t_pH {tt.delay[0] * 1e9:.2f}, t_pL {tt.delay[1] * 1e9:.2f} ns, {tt.delay_source})"]
    if delays:
        out += ["", "whole circuit at code 16 (core_loop, 1.4 us) at the present C, with the static trips of the "
                "dc sweep", f"{'process':8}{'T C':>5}{'VDD':>6}{'periods':>8}{'mean ns':>9}{'spread ns':>10}"
                f"{'MHz':>7}{'V_RH':>8}{'VC max':>8}{'V_RL':>8}{'VC min':>8}{'core ns':>9}  state"]
        for key, run in delays.items():
            point = points[key]
            trips = point.trips(UNTRIMMED)
            core_only = present.parts(point, UNTRIMMED)
            spans = run["periods"]
            mean = float(np.mean(spans)) if spans.size else math.nan
            spread = float(np.ptp(spans)) if spans.size else math.nan
            out.append(f"{key[0]:8}{key[1]:5g}{key[2]:6.2f}{spans.size:8d}{mean * 1e9:9.2f}{spread * 1e9:10.2f}"
                       f"{1e-6 / mean:7.3f}{trips['vrh']:8.4f}{run['vc_max']:8.4f}{trips['vrl']:8.4f}"
                       f"{run['vc_min']:8.4f}{(core_only['ramp'] + core_only['inject']) * 1e9:9.2f}  "
                       f"{'clean' if run['clean'] else 'CHATTER or too few periods'}")
        out.append("core ns is the ramp between the static trips plus the injected charge, without the comparator")
        for key, value in excess.items():
            share = value / float(np.mean(delays[key]["periods"]))
            out.append(f"comparator term at {key[0]}, {key[1]:g} C, {key[2]:g} V: {value * 1e9:.2f} ns, "
                       f"{100 * share:.1f}% of the period")
        out.append("")
    out += [f"C at VC for {CENTRE_MHZ} MHz at code 16: {model.capacitance(tt) * 1e12:.4f} pF, "
            f"{mim * 1e12:.4f} pF of cap_mim_m3_1 (square side {square_side(mim):.2f} um); "
            "the tables below use it", ""]

    # R5 trim
    frequencies = {process: {code: model.frequency(points[(process, 27, 1.8)], code) for code in CODES}
                   for process in PROCESSES}
    chosen = {}
    for process in PROCESSES:
        chosen[process] = measure.choose_code(frequencies[process], TARGET_MHZ)
    out += ["R5 trim at 27 C, 1.8 V (MHz)", f"{'code':>5}{'R kohm':>9}{'V_SB V':>8}" + "".join(
        f"{process:>9}{'step %':>8}" for process in PROCESSES)]
    for code in CODES:
        row = tt.trips(code)
        line = f"{code:5d}{row['ohms'] / 1e3:9.2f}{row['vs']:8.3f}"
        for process in PROCESSES:
            value = frequencies[process][code]
            step = 100 * (frequencies[process][code + 1] / value - 1) if code < 31 else math.nan
            mark = "*" if chosen[process][0] == code else " "
            line += f"{value:8.3f}{mark}{step:8.2f}"
        out.append(line)
    low = frequencies["tt"][0] / frequencies["tt"][UNTRIMMED]
    high = frequencies["tt"][31] / frequencies["tt"][UNTRIMMED]
    out.append(f"range at tt: code 0 {low:.3f}, code 31 {high:.3f} of code 16 (wanted {RANGE_LOW} to {RANGE_HIGH}) "
               f"{verdict(low <= RANGE_LOW and high >= RANGE_HIGH)}")
    for process in PROCESSES:
        code, error, step = chosen[process]
        monotonic = all(np.diff([frequencies[process][c] for c in CODES]) > 0)
        out.append(f"{process}: code {code}, error {error:+.2f}%, step {step:.2f}% (limit {STEP_LIMIT}%) "
                   f"{verdict(step <= STEP_LIMIT and abs(error) < 2)}, monotonic {verdict(monotonic)}")
    out.append("segments: " + ", ".join(f"{name} l={value}" for name, _, value in segment_lengths()))
    r31, weights, residual = chain_weights(tt)
    out.append(f"chain at tt: R at code 31 {r31:.0f} ohm, bit weights " + ", ".join(f"{value:.0f}" for value in weights)
               + " ohm (" + ":".join(f"{value / weights[0]:.2f}" for value in weights) + f"), fit within {residual:.0f} ohm")
    lengths = binary_lengths(tt)
    out.append("lengths that make bits 0 to 3 binary at the mean step, bit 4 and R at code 0 and 16 kept: "
               + ", ".join(f"{name} l={value:.2f}" for name, value in lengths))
    weight, step = range_plan(model)
    out.append(f"code 0 reaches {RANGE_LOW} of code 16 only with bit 4 at {weight:.0f} ohm, which leaves a "
               f"{step:.1f}% step from code 15 to 16")
    out.append("")

    # R4 code 16 at the extremes
    out += ["R4 code 16 at the corners, C set for 7.75 MHz at tt", f"{'corner':9}{'MHz':>8}{'row':>14}"
            f"{'delay %':>9}{'delay src':>14}"]
    for name, key in (("tt", ("tt", 27, 1.8)),) + tuple(EXTREMES.items()):
        point = points[key]
        value = model.frequency(point, UNTRIMMED)
        parts_here = model.parts(point, UNTRIMMED)
        ok = FUNCTION_MIN_MHZ <= value <= FUNCTION_MAX_MHZ
        row = f"{FUNCTION_MIN_MHZ}-{FUNCTION_MAX_MHZ}"
        out.append(f"{name:9}{value:8.3f}{row:>10} {verdict(ok):>4}"
                   f"{100 * parts_here['delay'] / parts_here['total']:9.2f}{point.delay_source:>14}")
    out.append("")

    # R3 temperature terms
    out += ["R3 temperature terms of the period at 1.8 V, as fractions of the period at 27 C",
            f"R_B is the chain alone (res_high_po tc1 {RES_TC1 * 1e6:.0f} ppm/K, tc2 {RES_TC2 * 1e6:.2f} ppm/K2, "
            "trim switches included); the rows below it add up to the period's drift (sum against exact)"]
    for process in PROCESSES:
        code = chosen[process][0]
        for which in dict.fromkeys((UNTRIMMED, code)):
            rows, w, share = terms(model, process, which)
            out.append(f"-- {process}, code {which}{' (chosen)' if which == code else ''}: "
                       f"w = {w:.3f}, ramp share {share:.3f}")
            out += format_terms(rows)
    out += ["", "R3 predicted frequency (MHz) at each corner's chosen code, 1.8 V"]
    out.append(f"{'corner':8}{'code':>5}" + "".join(f"{temp:>8} C" for temp in TEMPS)
               + f"{'drift %':>9}{'ppm/K':>8}{'ppm/K2':>8}{'tilted %':>9}")
    for process in PROCESSES:
        code = chosen[process][0]
        values, drift, linear, quadratic, tilted = drift_of(model, process, code)
        out.append(f"{process:8}{code:5d}" + "".join(f"{values[temp]:10.4f}" for temp in TEMPS)
                   + f"{drift:9.3f}{linear:8.1f}{quadratic:8.3f}{tilted:9.3f}")
    out.append("the comparator term comes from the whole-circuit runs at tt (-40, 27, 85 C) as a fit over "
               "temperature, held the same at ss and ff" if len([k for k in excess if k[0] == "tt"]) > 1 else
               "the comparator term is held constant over temperature (an input), so its temperature part is zero")
    out.append("")

    # review case: the ctat share in I_R and its curvature
    out += ["R3 bias mix: currents of rcosc_bias alone at 1.8 V (uA) and their parts about 27 C"]
    out.append(f"{'output':7}{'corner':7}" + "".join(f"{temp:>8} C" for temp in TEMPS)
               + f"{'ppm/K':>9}{'ppm/K2':>8}")
    alone = {key: value for key, value in in_pairs(
        lambda process, temp: ((process, temp), bias_alone(process, temp)),
        [(process, temp) for process in PROCESSES for temp in TEMPS])}
    for port in bias.OUTPUTS:
        for process in PROCESSES:
            values = [alone[(process, temp)][port] for temp in TEMPS]
            linear, quadratic = fit_ratio(TEMPS, values)
            out.append(f"{port:7}{process:7}" + "".join(f"{value * 1e6:10.4f}" for value in values)
                       + f"{linear:9.0f}{quadratic:8.3f}")
    for process in PROCESSES:
        values = [alone[(process, temp)]["IRR"] / alone[(process, temp)]["IRC"] for temp in TEMPS]
        linear, quadratic = fit_ratio(TEMPS, values)
        out.append(f"{'IRR/IRC':7}{process:7}" + "".join(f"{value:10.4f}" for value in values)
                   + f"{linear:9.0f}{quadratic:8.3f}")
    out.append(f"{'unit':7}{'':7}" + "".join(f"{'P/C':>10}" for _ in TEMPS))
    for process in PROCESSES:
        values = [points[(process, temp, 1.8)].flow["ptat_unit"] / points[(process, temp, 1.8)].flow["ctat_unit"]
                  for temp in TEMPS]
        linear, quadratic = fit_ratio(TEMPS, values)
        out.append(f"{'P/C':7}{process:7}" + "".join(f"{value:10.4f}" for value in values)
                   + f"{linear:9.0f}{quadratic:8.3f}")

    x = np.linspace(-40, 85, 126)
    claim = 100 * after_tilt(x, REVIEW_QUADRATIC * 1e-6 * (x - 27) ** 2)
    out += ["", f"review case: nulling {REVIEW_SLOPE:.0f} ppm/K with the ctat share was said to add "
            f"{REVIEW_QUADRATIC} ppm/K2, which alone leaves {claim:.3f}% after the best tilt over -40 to 85 C"]
    out.append("mix study at each corner's chosen code: I_R and I_C as (1 - s) P + s C of 16 units, "
               "s_C set to null the slope at tt")
    out.append(f"{'s_R':>7}{'s_C':>7}{'I_R ppm/K':>10}{'I_R/I_C ppm/K':>14}{'ppm/K2':>8}"
               + "".join(f"{process + ' %':>9}{'ppm/K':>7}" for process in PROCESSES))
    mixes = [(7 / 16, 6 / 16)]
    for share_r in (0.3, 7 / 16, 0.5, 0.55, 0.6):
        share_c = null_share(model, "tt", chosen["tt"][0], share_r)
        if math.isfinite(share_c):
            mixes.append((share_r, share_c))
    for mix in mixes:
        line = f"{mix[0]:7.3f}{mix[1]:7.3f}"
        ratio = [model.currents(points[("tt", temp, 1.8)], mix) for temp in TEMPS]
        i_r_linear, _ = fit_ratio(TEMPS, [value[0] for value in ratio])
        ratio_linear, ratio_quadratic = fit_ratio(TEMPS, [value[0] / value[1] for value in ratio])
        line += f"{i_r_linear:10.0f}{ratio_linear:14.0f}{ratio_quadratic:8.3f}"
        for process in PROCESSES:
            _, drift, linear, _, _ = drift_of(model, process, chosen[process][0], mix)
            line += f"{drift:9.3f}{linear:7.1f}"
        out.append(line)
    out.append("the first row is the present mix (IRR 9/7, IRC 10/6 ptat/ctat units)")
    out.append("")

    # R6 headroom
    codes = sorted({0, 31} | {value[0] for value in chosen.values()})
    out += ["R6 headroom (V): V_SB at most 0.5, M1 vds - vdsat at the upper trip at least 0.05, "
            "VDD - V_RH at least 0.5,", "and each source's 1% compliance edge beyond its node"]
    out.append(f"{'process':8}{'T C':>5}{'VDD':>6}{'code':>5}{'V_SB':>7}{'M1':>7}{'VDD-V_RH':>9}"
               f"{'I_C':>7}{'I_D':>7}{'I_R':>7}  verdict")
    failures = []
    for key in HEADROOM:
        point = points[key]
        flow = point.flow
        charge_edge = compliance(flow["charge"], 0.45 * key[2], True)
        discharge_edge = compliance(flow["discharge"], 0.45 * key[2], False)
        reference_edge = compliance(flow["reference"], flow["vcin"], True)
        for code in codes:
            row = point.trips(code)
            m1 = flow["vcin"] - row["vs"] - row["vdsat"]
            room = key[2] - row["vrh"]
            figures = (row["vs"], m1, room, charge_edge - row["vrh"], row["vrl"] - discharge_edge,
                       reference_edge - flow["vcin"])
            ok = (row["vs"] <= V_SB_LIMIT and m1 >= M1_MARGIN and room >= IC_SOURCE_NEED
                  and min(figures[3:]) >= 0)
            if not ok:
                failures.append((key, code))
            out.append(f"{key[0]:8}{key[1]:5g}{key[2]:6.2f}{code:5d}" + "".join(f"{value:7.3f}" for value in figures[:2])
                       + f"{figures[2]:9.3f}" + "".join(f"{value:7.3f}" for value in figures[3:])
                       + f"  {verdict(ok)}")
    out.append("")

    # R8 charge per trip
    out += ["R8 charge put on VC at each trip, code 16, from core_inject (dummy gate and charge cancel in place)",
            f"{'corner':9}{'q_h fC':>8}{'q_l fC':>8}{'C pF':>8}{'C dV fC':>9}{'share %':>9}"]
    for name, key in (("tt", ("tt", 27, 1.8)),) + tuple(EXTREMES.items()):
        point = points[key]
        charge = point.charge
        parts_here = model.parts(point, UNTRIMMED)
        ramp_charge = charge["c_vc"] * (parts_here["vrh"] - parts_here["vrl"])
        out.append(f"{name:9}{charge['q_h'] * 1e15:8.3f}{charge['q_l'] * 1e15:8.3f}{charge['c_vc'] * 1e12:8.4f}"
                   f"{ramp_charge * 1e15:9.1f}{100 * parts_here['inject'] / parts_here['total']:9.3f}")
    out.append("q_h is the upward jump of VC at the upper trip, q_l the downward jump at the lower trip, "
               "each times C at VC")
    return "\n".join(out) + "\n"


def segment_lengths():
    text = GM.read_text()
    return re.findall(r"(?m)^X(R\d) \S+ \S+ \S+ sky130_fd_pr__res_high_po w=(\S+) l=([\d.]+)", text)


# trim segments

def segment_ohms(length, width):
    """res_high_po segment at nominal sheet resistance, from the kit's model card."""
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 345.8312 / (effective + 0.1558) + 325.0 * (length + 0.247) / effective


def segment_length(ohms, width):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return (ohms - 345.8312 / (effective + 0.1558)) / 325.0 * effective - 0.247


def chain_weights(point):
    """Least-squares split of the chain resistance into R at code 31 and the weight each bit removes."""
    resistance = np.array([point.trips(code)["ohms"] for code in CODES])
    rows = np.array([[1.0] + [-float(bit) for bit in bits(code)[::-1]] for code in CODES])
    solution, *_ = np.linalg.lstsq(rows, resistance, rcond=None)
    weights = solution[1:]
    return solution[0] - weights.sum(), weights, float(np.max(np.abs(rows @ solution - resistance)))


def law(point, amps):
    """ln dV against ln R over the codes at one current, as a quadratic for use past the codes' range."""
    rows = [point.trips(code, amps) for code in CODES]
    ohms = np.log([row["ohms"] for row in rows])
    swing = np.log([row["vrh"] - row["vrl"] for row in rows])
    return np.polyfit(ohms, swing, 2)


def frequency_law(model, process):
    """Frequency against a chain given as its resistance at tt, scaled by the process's own resistors."""
    point = model.points[(process, 27, 1.8)]
    base = model.parts(point, UNTRIMMED)
    scale = base["ohms"] / model.points[("tt", 27, 1.8)].trips(UNTRIMMED)["ohms"]
    fitted = law(point, base["i_r"])
    per_volt = base["ramp"] / (base["vrh"] - base["vrl"])
    fixed = base["inject"] + base["delay"]

    def frequencies(chain):
        return {code: 1e-6 / (per_volt * math.exp(np.polyval(fitted, math.log(scale * ohms))) + fixed)
                for code, ohms in chain.items()}
    return frequencies


def binary_lengths(point):
    """Segment lengths for bits of exactly 1, 2, 4 and 8 steps, each segment's excess over its weight kept."""
    drawn = {name: (float(width), float(length)) for name, width, length in segment_lengths()}
    r31, weights, _ = chain_weights(point)
    step = sum(weights[:4]) / 15
    targets = [step, 2 * step, 4 * step, 8 * step, weights[4]]
    out = [("R5", drawn["R5"][1])]
    for bit in range(4, -1, -1):
        width, length = drawn[f"R{bit}"]
        excess = segment_ohms(length, width) - weights[bit]
        out.append((f"R{bit}", segment_length(targets[bit] + excess, width)))
    return out


def chain_of(r31, weights):
    return {code: r31 + sum((1 - bit) * weight for bit, weight in zip(bits(code)[::-1], weights)) for code in CODES}


def range_plan(model):
    """Bit 4 weight that takes code 0 down to the low end of the range, and the step it leaves at code 15."""
    tt = model.points[("tt", 27, 1.8)]
    r31, weights, _ = chain_weights(tt)
    frequencies = frequency_law(model, "tt")
    for extra in np.arange(0.0, 6000.0, 10.0):
        trial = list(weights[:4]) + [weights[4] + extra]
        values = frequencies(chain_of(r31, trial))
        if values[0] / values[UNTRIMMED] <= RANGE_LOW:
            return trial[4], 100 * (values[16] / values[15] - 1)
    return math.nan, math.nan


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--delay", choices=("none", "tt", "corners", "sweep"), default="corners",
                        help="whole-circuit runs for the comparator delay: none, tt alone, the three corners, "
                             "or also tt at -40 and 85 C")
    args = parser.parse_args(argv)
    keys = {"none": (), "tt": (("tt", 27, 1.8),)}
    keys["corners"] = keys["tt"] + tuple(EXTREMES.values())
    keys["sweep"] = keys["corners"] + (("tt", -40, 1.8), ("tt", 85, 1.8))
    text = report(keys[args.delay])
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "tables.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
