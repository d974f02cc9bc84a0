"""Sizing and block runs of rcosc_bias, the PTAT and CTAT current reference.

    python3 -m sizing.bias            sizes, temperature coefficients, headroom, settle time
    python3 -m sizing.bias --write    also rewrites netlist/rcosc_bias.spice from the sizes
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from sizing import spice
from sizing.tables import device_table, lookup

NETLIST = spice.ROOT / "netlist" / "rcosc_bias.spice"
RUNS = spice.BUILD / "bias" / "sizing"

UNIT_CURRENT = 1.25e-6 / 16

# units of each output sink and how many of them are ptat; the rest are ctat
OUTPUT_UNITS = {"IRP": 32, "IRQ": 32, "ICMP": 16, "IREG": 13}
PTAT_UNITS = {"IRP": 32, "IRQ": 0, "ICMP": 5, "IREG": 13}
OUTPUTS = ("IRP", "IRQ", "ICMP", "IREG")
REGULATOR_LOAD = "sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58"

CORE_UNITS = 8            # nmos units in the ptat diode, and in the ctat diode
CORE_RATIO = 16           # beta multiplier device ratio K
PMOS_UNIT_SHARE = 2       # nmos unit currents carried by one pmos unit
PULLUP_STACK = 6          # series pull-up devices of the start-up
PULLDOWN_UNITS = 4        # nmos unit widths in the start-up pull-down
FEED_UNITS = 2            # pmos units feeding the ctat generator, the vtg stack and the cascode gates
CASCODE_SHARE = 8         # nmos unit currents carried by one cascode device

UNIT_GM_ID = 20
PMOS_GM_ID = 16
CTAT_GM_ID = 20
SENSE_GM_ID = 17.5        # sense device, sets the ctat slope
STACK_GM_ID = 20
CASCODE_GM_ID = 20
PMOS_CASCODE_GM_ID = 14
NMOS_BIAS_GM_ID = 12      # cascode gate diodes, strong enough to leave each unit about 0.25 V
BIAS_STACK = 2            # nmos gate diode devices in series
PMOS_BIAS_GM_ID = 6
MIN_WIDTH = 0.42
LOAD = "sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"

TEMPS = (-40, -10, 27, 55, 85)
PROCESS_PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}

# res_high_po at w = 0.35 um, from the kit's model card
RES_WIDTH = 0.35
RES_SHEET = 325.0
RES_WEFF = RES_WIDTH - 0.001 - 0.0672 * (0.69 - RES_WIDTH)
RES_HEAD = 345.8312 / (RES_WEFF + 0.1558)
RES_SEGMENT_MAX = 100.0

COX = 8.4e-15             # gate capacitance per um2 of nfet_01v8
AREA_SIDE = 0.29


def grid(value, step=0.01):
    return math.ceil(value / step - 1e-9) * step


def width_for(device, length, gm_id, current, process="tt", temp=27):
    table = device_table(device, length, process, temp)
    return round(max(MIN_WIDTH, grid(current / lookup(table, "gm_id", gm_id, "id_w"), 0.05)), 2)


def vgs_at(device, length, width, current, process="tt", temp=27):
    table = device_table(device, length, process, temp)
    return lookup(table, "id_w", current / width, "vgs")


def gm_id_at(device, length, width, current, process="tt", temp=27):
    table = device_table(device, length, process, temp)
    return lookup(table, "id_w", current / width, "gm_id")


def resistor_length(ohms, segments):
    """Drawn length of each of `segments` equal res_high_po segments in series."""
    return (ohms / segments - RES_HEAD) / RES_SHEET * RES_WEFF - 0.247


def segments_for(ohms):
    count = 1
    while resistor_length(ohms, count) > RES_SEGMENT_MAX and count < 64:
        count += 1
    return count


def size(rb_ohms=None, rc_ohms=None):
    """Device sizes from the gm/ID tables at tt, 27 C; resistor values may be overridden."""
    unit_length, pmos_length, ctat_length, stack_length = 4.0, 4.0, 4.0, 2.0
    core_current = CORE_UNITS * UNIT_CURRENT
    pmos_current = PMOS_UNIT_SHARE * UNIT_CURRENT
    feed_current = FEED_UNITS * pmos_current
    sizes = {
        "unit": ("nfet_01v8", unit_length, width_for("nfet_01v8", unit_length, UNIT_GM_ID, UNIT_CURRENT)),
        "pmos": ("pfet_01v8_lvt", pmos_length,
                 width_for("pfet_01v8_lvt", pmos_length, PMOS_GM_ID, pmos_current)),
    }
    unit_width = sizes["unit"][2]
    sizes["ratio"] = ("nfet_01v8", unit_length, CORE_UNITS * unit_width)

    # beta multiplier resistor: weak-inversion estimate with the body effect of the K side
    vgs_one = vgs_at("nfet_01v8", unit_length, CORE_UNITS * unit_width, core_current)
    vgs_k = vgs_at("nfet_01v8", unit_length, CORE_RATIO * CORE_UNITS * unit_width, core_current)
    slope = gm_id_at("nfet_01v8", unit_length, unit_width, UNIT_CURRENT) * 0.02585
    rb_estimate = (vgs_one - vgs_k) * slope / core_current

    # ctat generator: sense device at the ptat feed current, follower at the ctat current
    sizes["sense"] = ("nfet_01v8_lvt", ctat_length,
                      width_for("nfet_01v8_lvt", ctat_length, SENSE_GM_ID, feed_current))
    sizes["follower"] = ("nfet_01v8_lvt", 2.0,
                         width_for("nfet_01v8_lvt", 2.0, CTAT_GM_ID, core_current))
    vgs_sense = vgs_at("nfet_01v8_lvt", ctat_length, sizes["sense"][2], feed_current)
    rc_estimate = vgs_sense / core_current

    # local loop of the ctat generator: keep its unity-gain frequency a third of the follower pole
    gm_sense = CTAT_GM_ID * feed_current
    gm_follower = CTAT_GM_ID * core_current
    sense_gate = sizes["sense"][2] * ctat_length * COX
    follower_pole = gm_follower / (sense_gate + 15e-15)
    compensation = max(50e-15, 3 * gm_sense / follower_pole)
    cap_length = 3.0
    sizes["compensation"] = ("nfet_01v8", cap_length, round(grid(compensation / COX / cap_length, 0.05), 2))

    # vtg stack: nfet_01v8 below an lvt device, both diodes in weak inversion
    sizes["stack_low"] = ("nfet_01v8", stack_length,
                          width_for("nfet_01v8", stack_length, STACK_GM_ID, feed_current))
    sizes["stack_high"] = ("nfet_01v8_lvt", stack_length,
                           width_for("nfet_01v8_lvt", stack_length, STACK_GM_ID, feed_current))

    # start-up: weak pull-up gated by vss, pull-down from the ptat gate, injector on the pmos gate
    # vtg floats near 0.9 V in the zero-current state at ss, -40 C, so it cannot gate the pull-up
    sizes["pullup"] = ("pfet_01v8", 15.0, MIN_WIDTH)
    sizes["injector"] = ("nfet_01v8", 0.5, MIN_WIDTH)
    sizes["pulldown"] = ("nfet_01v8", unit_length, round(PULLDOWN_UNITS * unit_width, 2))

    # cascodes: the gate diode's v_gs above the cascode's sets the drain voltage of the units below
    cascode_current = CASCODE_SHARE * UNIT_CURRENT
    cascode_length, bias_length = 4.0, 4.0
    sizes["ncascode"] = ("nfet_01v8_lvt", cascode_length,
                         width_for("nfet_01v8_lvt", cascode_length, CASCODE_GM_ID, cascode_current))
    sizes["pcascode"] = ("pfet_01v8_lvt", cascode_length,
                         width_for("pfet_01v8_lvt", cascode_length, PMOS_CASCODE_GM_ID, cascode_current))
    sizes["feed_cascode"] = ("pfet_01v8_lvt", cascode_length,
                             width_for("pfet_01v8_lvt", cascode_length, PMOS_CASCODE_GM_ID, feed_current))
    sizes["nbias"] = ("nfet_01v8", bias_length, width_for("nfet_01v8", bias_length, NMOS_BIAS_GM_ID, feed_current))
    sizes["pbias"] = ("pfet_01v8_lvt", bias_length,
                      width_for("pfet_01v8_lvt", bias_length, PMOS_BIAS_GM_ID, feed_current))

    rb = rb_ohms or rb_estimate
    rc = rc_ohms or rc_estimate
    sizes["rb"] = (rb, segments_for(rb))
    sizes["rc"] = (rc, segments_for(rc))
    sizes["estimates"] = {"rb": rb_estimate, "rc": rc_estimate, "vgs_sense": vgs_sense,
                          "compensation": compensation}
    return sizes


def fet(name, drain, gate, source, body, device, length, width, reason):
    area = AREA_SIDE * width
    perimeter = 2 * (width + AREA_SIDE)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{device} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} $ {reason}")


def stack(name, top, bottom, gate, body, size, count, first_reason, reason):
    """Devices in series from top to bottom on one gate; inner nodes are name1, name2, ..."""
    pmos = "pfet" in size[0]
    lines = []
    for index in range(1, count + 1):
        upper = top if index == 1 else f"{name}{index - 1}"
        lower = bottom if index == count else f"{name}{index}"
        drain, source = (lower, upper) if pmos else (upper, lower)
        lines.append(fet(f"{name}{index}", drain, gate, source, body, *size,
                         first_reason if index == 1 else reason))
    return lines


def resistor_chain(prefix, top, bottom, ohms, segments, reason):
    length = resistor_length(ohms, segments)
    nodes = [top] + [f"{prefix}{index}" for index in range(1, segments)] + [bottom]
    return [f"x{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} vss sky130_fd_pr__res_high_po "
            f"w={RES_WIDTH:g} l={length:.2f} $ {reason}" for index in range(segments)]


def netlist(sizes):
    unit = sizes["unit"]
    pmos = sizes["pmos"]
    ncascode, pcascode = sizes["ncascode"], sizes["pcascode"]
    lines = [".subckt rcosc_bias vdd vss irp irq icmp ireg vtg", "", "* beta multiplier",
             "* every mirror is cascoded and each diode takes its gate from its cascode's drain, "
             "so no unit's drain follows vdd"]
    for index in range(1, CORE_UNITS // PMOS_UNIT_SHARE + 1):
        lines.append(fet(f"pd{index}", "dp", "vp", "vdd", "vdd", *pmos, "pmos unit, gm/id 16 at 2 nmos units"))
    lines.append(fet("pcd", "vp", "vpc", "dp", "vdd", *pcascode, f"pmos cascode, gm/id {PMOS_CASCODE_GM_ID}"))
    for index in range(1, CORE_UNITS // PMOS_UNIT_SHARE + 1):
        lines.append(fet(f"pm{index}", "dm", "vpg", "vdd", "vdd", *pmos, "pmos unit, mirrors the k side"))
    lines.append(fet("pcm", "vn", "vpc", "dm", "vdd", *pcascode, "pmos cascode, as the diode's"))
    for index in range(1, CORE_UNITS + 1):
        lines.append(fet(f"nd{index}", "dn", "vn", "vss", "vss", *unit, "nmos unit, gm/id 20, long for matching"))
    lines.append(fet("ncd", "vn", "vnc", "dn", "vss", *ncascode, f"nmos cascode, gm/id {CASCODE_GM_ID}"))
    for index in range(1, CORE_RATIO + 1):
        lines.append(fet(f"nk{index}", "dk", "vn", "nb", "vss", *sizes["ratio"],
                         f"k = {CORE_RATIO}, one diode's width each"))
    lines.append(fet("nck", "vp", "vnc", "dk", "vss", *ncascode, "nmos cascode, as the diode's"))
    lines += resistor_chain("rb", "nb", "vss", *sizes["rb"], "r_b sets the ptat current")
    lines += ["* every copy of vp takes its gate through this resistor, so the bias bench breaks every path of the",
              "* positive loop there, the feed of the cascode gates included",
              f"xrl vp vpg vss sky130_fd_pr__res_high_po w={RES_WIDTH:g} l=9.07 $ series gate resistor, about 10 kohm"]

    lines += ["", "* cascode gates",
              "* the feed of vnc stays uncascoded, so that pulling vp low starts the gates with the core"]
    for index in range(1, FEED_UNITS + 1):
        lines.append(fet(f"ba{index}", "vnc", "vpg", "vdd", "vdd", *pmos, "ptat feed of the gate diodes"))
    reasons = {"bn": f"gm/id {NMOS_BIAS_GM_ID} at l = 4, leaves each nmos unit about 0.25 V",
               "bs": "copies the gate diode current"}
    for name, top in (("bn", "vnc"), ("bs", "vpc")):
        lines += stack(name, top, "vss", "vnc", "vss", sizes["nbias"], BIAS_STACK, reasons[name],
                       "in series for a longer gate")
    lines.append(fet("bp", "vpc", "vpc", "vdd", "vdd", *sizes["pbias"],
                     f"gm/id {PMOS_BIAS_GM_ID}, leaves each pmos unit about 0.2 V"))

    lines += ["", "* ctat generator, fed from the multiplier"]
    for index in range(1, FEED_UNITS + 1):
        lines.append(fet(f"pf{index}", "df", "vpg", "vdd", "vdd", *pmos, "ptat feed of the sense device"))
    lines.append(fet("pfc", "cb", "vpc", "df", "vdd", *sizes["feed_cascode"], "feed cascode, same density"))
    lines.append(fet("ns", "cb", "ca", "vss", "vss", *sizes["sense"], "weak inversion for a steep ctat v_gs"))
    lines.append(fet("nf", "vq", "cb", "ca", "vss", *sizes["follower"], "follower, weak inversion keeps cb low"))
    lines += resistor_chain("rc", "ca", "vss", *sizes["rc"], "v_gs over r_c sets the ctat current")
    lines.append(fet("cc", "vss", "cb", "vss", "vss", *sizes["compensation"],
                     "gate cap, keeps the local loop a third below the follower pole"))
    for index in range(1, CORE_UNITS // PMOS_UNIT_SHARE + 1):
        lines.append(fet(f"qd{index}", "dq", "vq", "vdd", "vdd", *pmos, "pmos unit, ctat diode"))
    lines.append(fet("qcd", "vq", "vpc", "dq", "vdd", *pcascode, "pmos cascode"))
    for index in range(1, CORE_UNITS // PMOS_UNIT_SHARE + 1):
        lines.append(fet(f"qm{index}", "dv", "vq", "vdd", "vdd", *pmos, "pmos unit, ctat mirror"))
    lines.append(fet("qcm", "vc", "vpc", "dv", "vdd", *pcascode, "pmos cascode"))
    for index in range(1, CORE_UNITS + 1):
        lines.append(fet(f"cd{index}", "dc", "vc", "vss", "vss", *unit, "nmos unit, ctat diode"))
    lines.append(fet("ccd", "vc", "vnc", "dc", "vss", *ncascode, "nmos cascode"))

    titles = {"IRP": "ptat sink of the ramp's ptat diode", "IRQ": "ctat sink of the ramp's ctat diode",
              "ICMP": "comparator bias", "IREG": "regulator bias"}
    for port in OUTPUTS:
        name = port.lower()
        ptat, count = PTAT_UNITS[port], OUTPUT_UNITS[port]
        lines += ["", f"* {titles[port]}, {ptat} ptat and {count - ptat} ctat units"]
        for index in range(1, ptat + 1):
            lines.append(fet(f"{name}p{index}", f"{name}d", "vn", "vss", "vss", *unit, "ptat unit, the reference's nmos unit copied one to one, so each output is a count of units"))
        for index in range(1, count - ptat + 1):
            lines.append(fet(f"{name}c{index}", f"{name}d", "vc", "vss", "vss", *unit, "ctat unit, the ctat diode's unit copied one to one"))
        cascodes = math.ceil(count / CASCODE_SHARE)
        for index in range(1, cascodes + 1):
            lines.append(fet(f"{name}k{index}", name, "vnc", f"{name}d", "vss", *ncascode,
                             f"nmos cascode, {count / cascodes:g} units each"))

    lines += ["", "* gate drive level"]
    for index in range(1, FEED_UNITS + 1):
        lines.append(fet(f"pt{index}", "vtg", "vpg", "vdd", "vdd", *pmos, "ptat feed of the stack"))
    lines.append(fet("tu", "vtg", "vtg", "tm", "vss", *sizes["stack_high"], "lvt diode, gm/id 20"))
    lines.append(fet("tl", "tm", "tm", "vss", "vss", *sizes["stack_low"], "diode, gm/id 20"))

    lines += ["", "* start-up",
              "* the pull-up gate sits on vss because vtg floats near 0.9 V in the zero-current state "
              "at ss, -40 C and starves it"]
    lines += stack("su", "vdd", "su", "vss", "vdd", sizes["pullup"], PULLUP_STACK,
                   f"{PULLUP_STACK} longest bins in series, about 0.12 uA at tt", "pull-up stack")
    lines.append(fet("sd", "su", "vn", "vss", "vss", *sizes["pulldown"],
                     f"{PULLDOWN_UNITS} units, twice the pull-up at ff, 85 C"))
    lines.append(fet("si", "vp", "su", "vss", "vss", *sizes["injector"], "pulls vp low while su is high"))
    lines += ["", ".ends rcosc_bias"]
    return "\n".join(lines) + "\n"


def bench(vdd_value, body):
    """Block with its real loads: one diode-connected pfet_01v8_lvt per output."""
    lines = [f"vsup vs 0 dc {vdd_value}", "rsup vs vdd 10",
             "xbias vdd 0 irp irq icmp ireg vtg rcosc_bias"]
    for port in ("irp", "irq", "icmp", "ireg"):
        lines.append(f"vm{port} l{port} {port} 0")
        lines.append(f"xl{port} l{port} l{port} vdd vdd {REGULATOR_LOAD if port == 'ireg' else LOAD}")
    return "\n".join(lines) + "\n" + body


def deck(text, process, temp, vdd_value, netlist_text):
    return ("rcosc_bias sizing run\n" + spice.header(process, PROCESS_PASSIVES[process], temp, vdd_value)
            + netlist_text + bench(vdd_value, text) + ".end\n")


OPERATING = """.control
set num_threads=1
op
print i(vmirp) i(vmirq) i(vmicmp) i(vmireg) v(vtg) v(xbias.vn) v(xbias.vc)
.endc
"""


def operating(process, temp, vdd_value, netlist_text, folder):
    log = spice.run(deck(OPERATING, process, temp, vdd_value, netlist_text), folder)
    found = printed(log)
    return {port: found[f"i(vm{port.lower()})"] for port in OUTPUTS} | {"vtg": found["v(vtg)"]}


def refine(limit=6):
    """Scale R_B and R_C until the ptat and ctat unit currents meet the unit current at tt, 27 C."""
    rb = rc = None
    for step in range(limit):
        sizes = size(rb, rc)
        text = netlist(sizes)
        probe = (".control\nset num_threads=1\nop\n"
                 "print @m.xbias.xirpp1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xirqc1.msky130_fd_pr__nfet_01v8[id]\n"
                 ".endc\n")
        found = printed(spice.run(deck(probe, "tt", 27, 1.8, text), RUNS / "refine"))
        ptat = found["@m.xbias.xirpp1.msky130_fd_pr__nfet_01v8[id]"]
        ctat = found["@m.xbias.xirqc1.msky130_fd_pr__nfet_01v8[id]"]
        rb, rc = sizes["rb"][0] * ptat / UNIT_CURRENT, sizes["rc"][0] * ctat / UNIT_CURRENT
        if abs(ptat / UNIT_CURRENT - 1) < 0.003 and abs(ctat / UNIT_CURRENT - 1) < 0.003:
            return sizes, step + 1
    return size(rb, rc), limit


def printed(log):
    """The last value printed under each name in a log."""
    return {name: values[-1] for name, values in spice.printed(log).items()}


def fit(temps, values):
    """Linear (ppm/K) and quadratic (ppm/K2) parts about 27 C."""
    x = np.array(temps, float) - 27.0
    y = np.array(values) / np.interp(0.0, x, values) - 1.0
    quadratic, linear, _ = np.polyfit(x, y, 2)
    return linear * 1e6, quadratic * 1e6


SUPPLY_CORNERS = (("tt", 27), ("ss", -40), ("ss", 27), ("ff", 85), ("ff", 27))
SWEEP = """.control
set num_threads=1
dc vsup 1.62 1.98 0.18
print i(vmirp) i(vmirq) i(vmicmp) i(vmireg) v(vtg)
.endc
"""


def supply(netlist_text):
    """Output shifts from 1.62 to 1.98 V against the 1.8 V value, and the VTG shift in volts."""
    jobs = [(deck(SWEEP, process, temp, 1.8, netlist_text), RUNS / f"supply_{process}_{temp}")
            for process, temp in SUPPLY_CORNERS]
    rows = []
    for corner, log in zip(SUPPLY_CORNERS, spice.run_many(jobs, workers=2)):
        columns = {}
        for line in log.splitlines():
            fields = line.split()
            if len(fields) >= 3 and fields[0].isdigit():
                columns.setdefault(int(fields[0]), []).extend(float(field) for field in fields[2:])
        if sorted(columns) != [0, 1, 2] or any(len(values) != 5 for values in columns.values()):
            raise spice.SpiceError(f"supply sweep at {corner} printed no complete table")
        low, middle, high = (columns[index] for index in range(3))
        shifts = {port: 100 * (high[index] - low[index]) / middle[index] for index, port in enumerate(OUTPUTS)}
        shifts["vtg"] = high[4] - low[4]
        rows.append((corner, shifts))
    return rows


HEADROOM = (
    ("beta multiplier pmos diode", "pd1", "pfet_01v8_lvt"),
    ("  cascode", "pcd", "pfet_01v8_lvt"),
    ("beta multiplier pmos mirror", "pm1", "pfet_01v8_lvt"),
    ("  cascode", "pcm", "pfet_01v8_lvt"),
    ("beta multiplier nmos diode", "nd1", "nfet_01v8"),
    ("  cascode", "ncd", "nfet_01v8_lvt"),
    ("beta multiplier k side", "nk1", "nfet_01v8"),
    ("  cascode", "nck", "nfet_01v8_lvt"),
    ("cascode gate feed", "ba1", "pfet_01v8_lvt"),
    ("nmos cascode gate diode", "bn1", "nfet_01v8"),
    ("pmos cascode gate sink", "bs1", "nfet_01v8"),
    ("pmos cascode gate diode", "bp", "pfet_01v8_lvt"),
    ("ctat feed", "pf1", "pfet_01v8_lvt"),
    ("  cascode", "pfc", "pfet_01v8_lvt"),
    ("ctat sense", "ns", "nfet_01v8_lvt"),
    ("ctat follower", "nf", "nfet_01v8_lvt"),
    ("ctat pmos diode", "qd1", "pfet_01v8_lvt"),
    ("  cascode", "qcd", "pfet_01v8_lvt"),
    ("ctat pmos mirror", "qm1", "pfet_01v8_lvt"),
    ("  cascode", "qcm", "pfet_01v8_lvt"),
    ("ctat nmos diode", "cd1", "nfet_01v8"),
    ("  cascode", "ccd", "nfet_01v8_lvt"),
    ("irp sink", "irpp1", "nfet_01v8"),
    ("  cascode", "irpk1", "nfet_01v8_lvt"),
    ("irq sink", "irqc1", "nfet_01v8"),
    ("  cascode", "irqk1", "nfet_01v8_lvt"),
    ("icmp sink", "icmpp1", "nfet_01v8"),
    ("  cascode", "icmpk1", "nfet_01v8_lvt"),
    ("ireg sink", "iregp1", "nfet_01v8"),
    ("  cascode", "iregk1", "nfet_01v8_lvt"),
    ("vtg feed", "pt1", "pfet_01v8_lvt"),
    ("vtg upper diode", "tu", "nfet_01v8_lvt"),
    ("vtg lower diode", "tl", "nfet_01v8"),
)


def headroom(netlist_text):
    names = []
    for _, instance, device in HEADROOM:
        for quantity in ("vds", "vdsat", "id"):
            names.append(f"@m.xbias.x{instance}.msky130_fd_pr__{device}[{quantity}]")
    text = ".control\nset num_threads=1\nop\nprint " + " ".join(names) + "\n.endc\n"
    found = printed(spice.run(deck(text, "ss", -40, 1.62, netlist_text), RUNS / "headroom"))
    rows = []
    for label, instance, device in HEADROOM:
        base = f"@m.xbias.x{instance}.msky130_fd_pr__{device}"
        vds, vdsat, current = (abs(found[f"{base}[{quantity}]"]) for quantity in ("vds", "vdsat", "id"))
        rows.append((label, vds, vdsat, vds - vdsat, current))
    return rows


SETTLE = """.control
set num_threads=1
option method=gear
tran 20n {stop}u 0 20n
let iref = i(vmirp) + i(vmirq) + i(vmicmp) + i(vmireg)
meas tran final avg iref from={settled}u to={stop}u
meas tran isupply avg i(vsup) from={settled}u to={stop}u
let band = abs(iref - final) - 0.02 * final
meas tran vdd90 when v(vdd)={supply90} rise=1
meas tran ref90 when iref={ninety} rise=last
meas tran ref2 when band=0 fall=last
.endc
"""


def settle(process, temp, vdd_value, netlist_text, folder, ramp=10.0, stop=30.0):
    final_guess = operating(process, temp, vdd_value, netlist_text, Path(folder) / "op")
    total = sum(final_guess[port] for port in OUTPUTS)
    body = SETTLE.format(stop=stop, settled=stop - 3, supply90=0.9 * vdd_value, ninety=0.9 * total)
    ramp_deck = deck(body, process, temp, vdd_value, netlist_text).replace(
        f"vsup vs 0 dc {vdd_value}", f"vsup vs 0 dc {vdd_value} pwl(0 0 {ramp}u {vdd_value})")
    found = printed(spice.run(ramp_deck, folder))
    return {"supply": -found.get("isupply", math.nan), "final": found.get("final", math.nan),
            "dc": total, "vdd90": found.get("vdd90", math.nan) * 1e6,
            "ref90": found.get("ref90", math.nan) * 1e6, "ref2": found.get("ref2", math.nan) * 1e6}


def report():
    sizes, steps = refine()
    text = netlist(sizes)
    if not NETLIST.exists() or NETLIST.read_text() != text:
        raise RuntimeError(f"{NETLIST} differs from the sizes; rerun with --write")
    out = ["rcosc_bias sizes (tt, 27 C)", ""]
    out.append(f"{'device':14}{'type':16}{'L um':>7}{'W um':>7}{'gm/ID':>7}{'I uA':>8}")
    currents = {"unit": UNIT_CURRENT, "pmos": PMOS_UNIT_SHARE * UNIT_CURRENT,
                "ratio": CORE_UNITS * UNIT_CURRENT / CORE_RATIO,
                "sense": FEED_UNITS * PMOS_UNIT_SHARE * UNIT_CURRENT,
                "follower": CORE_UNITS * UNIT_CURRENT,
                "stack_low": FEED_UNITS * PMOS_UNIT_SHARE * UNIT_CURRENT,
                "stack_high": FEED_UNITS * PMOS_UNIT_SHARE * UNIT_CURRENT,
                "ncascode": CASCODE_SHARE * UNIT_CURRENT,
                "pcascode": CASCODE_SHARE * UNIT_CURRENT,
                "feed_cascode": FEED_UNITS * PMOS_UNIT_SHARE * UNIT_CURRENT,
                "nbias": FEED_UNITS * PMOS_UNIT_SHARE * UNIT_CURRENT,
                "pbias": FEED_UNITS * PMOS_UNIT_SHARE * UNIT_CURRENT}
    for key in ("unit", "pmos", "ratio", "sense", "follower", "stack_low", "stack_high", "ncascode",
                "pcascode", "feed_cascode", "nbias", "pbias", "compensation", "pullup", "injector"):
        device, length, width = sizes[key]
        if key in currents:
            gm_id = gm_id_at(device, length, width, currents[key])
            out.append(f"{key:14}{device:16}{length:7.2f}{width:7.2f}{gm_id:7.1f}{currents[key] * 1e6:8.3f}")
        else:
            out.append(f"{key:14}{device:16}{length:7.2f}{width:7.2f}{'':>7}{'':>8}")
    estimates = sizes["estimates"]
    for key, label in (("rb", "R_B"), ("rc", "R_C")):
        ohms, segments = sizes[key]
        out.append(f"{label}: {ohms / 1e3:.1f} kohm as {segments} x res_high_po w={RES_WIDTH} "
                   f"l={resistor_length(ohms, segments):.2f} (table estimate {estimates[key] / 1e3:.1f} kohm, "
                   f"{steps} ngspice steps)")
    out.append(f"compensation at cb: {estimates['compensation'] * 1e15:.0f} fF wanted")
    out.append("unit mix per output (ptat/ctat): " + ", ".join(
        f"{port} {PTAT_UNITS[port]}/{OUTPUT_UNITS[port] - PTAT_UNITS[port]}" for port in OUTPUTS))

    # temperature coefficients
    jobs, keys = [], []
    for process in PROCESS_PASSIVES:
        for temp in TEMPS:
            keys.append((process, temp))
            jobs.append((process, temp))
    results = {}
    for start in range(0, len(jobs), 2):
        batch = jobs[start:start + 2]
        found = spice.run_many([(deck(OPERATING, process, temp, 1.8, text), RUNS / f"tc_{process}_{temp}")
                                for process, temp in batch], workers=2)
        for (process, temp), log in zip(batch, found):
            values = printed(log)
            results[(process, temp)] = {port: values[f"i(vm{port.lower()})"] for port in OUTPUTS}
            results[(process, temp)]["vtg"] = values["v(vtg)"]
    out += ["", "output currents at 1.8 V (uA), linear ppm/K and quadratic ppm/K2 about 27 C"]
    out.append(f"{'output':7}{'corner':7}" + "".join(f"{temp:>8} C" for temp in TEMPS) + f"{'linear':>9}{'quad':>8}")
    for port in OUTPUTS:
        for process in PROCESS_PASSIVES:
            values = [results[(process, temp)][port] for temp in TEMPS]
            linear, quadratic = fit(TEMPS, values)
            out.append(f"{port:7}{process:7}" + "".join(f"{value * 1e6:10.4f}" for value in values)
                       + f"{linear:9.0f}{quadratic:8.2f}")
    out.append(f"{'VTG V':7}{'':7}")
    for process in PROCESS_PASSIVES:
        out.append(f"{'VTG':7}{process:7}" + "".join(f"{results[(process, temp)]['vtg']:10.3f}" for temp in TEMPS))

    out += ["", "supply shift of the output currents, 1.62 to 1.98 V, in % of the 1.8 V value"]
    out.append(f"{'corner':10}" + "".join(f"{port:>9}" for port in OUTPUTS) + f"{'VTG mV':>9}")
    for (process, temp), shifts in supply(text):
        out.append(f"{process + ', ' + str(temp) + ' C':10}" + "".join(f"{shifts[port]:9.3f}" for port in OUTPUTS)
                   + f"{shifts['vtg'] * 1e3:9.1f}")

    out += ["", "headroom at ss, -40 C, 1.62 V (V)"]
    out.append(f"{'branch':30}{'vds':>7}{'vdsat':>7}{'margin':>8}{'id uA':>8}")
    for label, vds, vdsat, margin, current in headroom(text):
        out.append(f"{label:30}{vds:7.3f}{vdsat:7.3f}{margin:8.3f}{current * 1e6:8.3f}")

    out += ["", "settle budget: supply at 90% at 9 us of a 10 us ramp, reference within 2% by 13 us",
            f"{'corner':9}{'vdd90 us':>9}{'90% us':>8}{'2% us':>8}{'after vdd90':>12}{'budget':>8}{'I_DD uA':>9}"]
    corner_runs = [(name, spice.CORNERS[name]) for name in ("tt", "ss_cold", "ff_hot")]
    for name, (process, _, vdd_value, temp) in corner_runs:
        figures = settle(process, temp, vdd_value, text, RUNS / f"settle_{name}")
        after = figures["ref2"] - figures["vdd90"]
        out.append(f"{name:9}{figures['vdd90']:9.2f}{figures['ref90']:8.2f}{figures['ref2']:8.2f}"
                   f"{after:12.2f}{4.0:8.1f}{figures['supply'] * 1e6:9.3f}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    if args.write:
        sizes, _ = refine()
        NETLIST.write_text(netlist(sizes))
    print(report(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
