"""Sizing and block runs of rcosc_reg, the PMOS-pass regulator of the decision path's rail VDDR.

    python3 -m sizing.reg            sizes, VDDR over corners and temperature, margins, loop, current
    python3 -m sizing.reg --write    also rewrites netlist/rcosc_reg.spice from the sizes
"""
import argparse
import math
import sys

import numpy as np

from sizing import spice
from sizing.bias import RES_HEAD, RES_SHEET, RES_WEFF, RES_WIDTH, fet, gm_id_at, resistor_length, vgs_at, width_for

NETLIST = spice.ROOT / "netlist" / "rcosc_reg.spice"
BENCH = spice.ROOT / "benches" / "reg.sp"
RUNS = spice.BUILD / "reg" / "sizing"

VDDR_TARGET = 1.42
IREG = 1.0e-6                 # ptat current that rcosc_bias sinks from IREG at tt, 27 C
UNIT = 0.25e-6                # one bias unit; IREG is four units
INPUT_UNITS = 4
REFERENCE_UNITS = 4           # current through R_REF
SHIFT_UNITS = 1               # level shift diode and its nmos feed
TAIL_UNITS = 2                # amplifier tail
LOAD_MIN, LOAD_MAX = 3e-6, 15e-6
SPIKE_CHARGE = 150e-15        # largest charge the logic takes from VDDR at one trip
DROOP_LIMIT = 0.025           # droop per spike on the rail capacitor
MOSCAP_DENSITY = 8.4e-15      # inverted nfet_01v8 gate capacitance per um2
MIM_DENSITY, MIM_OFFSET = 2.0e-15, 0.15
CASCODE_DROP = 0.15          # I_REG times R_C at tt, 27 C: the drain-source voltage of each bias unit
GATE_RESISTOR = 10e3          # between amplifier output and pass gate; the stability bench breaks the loop here
PHASE_TARGET_FACTOR = 2.5     # unity-gain frequency this far below the output pole at the smallest load

# gm/ID at tt, 27 C unless named otherwise
UNIT_GM_ID = 12
CASCODE_GM_ID = 18           # with R_C, saturates the units at ss, -40 C and the input cascode at ff, 85 C
SHIFT_LENGTH, SHIFT_WIDTH = 4.0, 2.0
NMOS_GM_ID = 15
INPUT_GM_ID = 10             # low, for slew rate at a given unity-gain frequency
MIRROR_GM_ID = 18          # lvt and weak inversion, so the input pair keeps its drain-source voltage at the low VREF
PMIRROR_GM_ID = 12          # pfet_01v8 like the pass device, so that pd and drive follow VDD alike
PASS_GM_ID_SS_COLD = 15       # at the largest load, ss, -40 C: keeps V_dsat well under the 0.18 V of dropout
MIN_WIDTH = 0.42

PROCESS_PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
TEMPS = (-40, -10, 27, 55, 85)


def grid(value, step=0.05):
    return max(MIN_WIDTH, round(math.ceil(value / step - 1e-9) * step, 2))


def resistor_segments(ohms, longest=100.0):
    count = 1
    while resistor_length(ohms, count) > longest:
        count += 1
    return count, round(resistor_length(ohms, count), 2)


def resistance(length, segments):
    return segments * (RES_HEAD + RES_SHEET * (length + 0.247) / RES_WEFF)


def size(reference_ohms=None):
    """Device sizes from the gm/ID tables; R_REF may be set from a block run."""
    tail = TAIL_UNITS * UNIT
    shift_current = SHIFT_UNITS * UNIT
    shift_vsg = vgs_at("pfet_01v8", SHIFT_LENGTH, SHIFT_WIDTH, shift_current)
    reference_current = REFERENCE_UNITS * UNIT
    if reference_ohms is None:
        reference_ohms = (VDDR_TARGET - shift_vsg) / reference_current
    pass_current = LOAD_MAX + shift_current
    sizes = {
        "unit": ("pfet_01v8_lvt", 4.0, width_for("pfet_01v8_lvt", 4.0, UNIT_GM_ID, UNIT)),
        "cascode": ("pfet_01v8_lvt", 4.0, width_for("pfet_01v8_lvt", 4.0, CASCODE_GM_ID, UNIT)),
        "shift": ("pfet_01v8", SHIFT_LENGTH, SHIFT_WIDTH),
        "nmos": ("nfet_01v8", 4.0, width_for("nfet_01v8", 4.0, NMOS_GM_ID, UNIT)),
        "input": ("pfet_01v8_lvt", 4.0, width_for("pfet_01v8_lvt", 4.0, INPUT_GM_ID, tail / 2)),
        "nmirror": ("nfet_01v8_lvt", 4.0, width_for("nfet_01v8_lvt", 4.0, MIRROR_GM_ID, tail / 2)),
        "pmirror": ("pfet_01v8", 4.0, width_for("pfet_01v8", 4.0, PMIRROR_GM_ID, tail / 2)),
        "pass": ("pfet_01v8", 1.0, width_for("pfet_01v8", 1.0, PASS_GM_ID_SS_COLD, pass_current, "ss", -40)),
    }
    # rail capacitor from the droop per spike, built of inverted nfet_01v8 gates
    rail = SPIKE_CHARGE / DROOP_LIMIT
    side = 10.0
    count = math.ceil(rail / (MOSCAP_DENSITY * side * side))
    sizes["rail"] = ("nfet_01v8", side, side, count)

    # miller capacitor: unity gain well below the output pole gm_pass / C_rail at the smallest load
    pass_gm = gm_id_at("pfet_01v8", 1.0, sizes["pass"][2], LOAD_MIN + shift_current) * (LOAD_MIN + shift_current)
    output_pole = pass_gm / (2 * math.pi * count * MOSCAP_DENSITY * side * side)
    input_gm = gm_id_at("pfet_01v8_lvt", 4.0, sizes["input"][2], tail / 2) * tail / 2
    miller = input_gm / (2 * math.pi * output_pole / PHASE_TARGET_FACTOR)
    miller_side = round(math.sqrt(miller / MIM_DENSITY) + MIM_OFFSET, 1)
    sizes["miller"] = (miller_side, miller_side)

    cascode_ohms = CASCODE_DROP / IREG
    sizes["rc"] = (cascode_ohms,) + resistor_segments(cascode_ohms)
    sizes["rref"] = (reference_ohms,) + resistor_segments(reference_ohms)
    sizes["rgate"] = (GATE_RESISTOR,) + resistor_segments(GATE_RESISTOR)
    sizes["expected"] = {"shift_vsg": shift_vsg, "output_pole": output_pole, "input_gm": input_gm,
                         "miller": miller, "rail": count * MOSCAP_DENSITY * side * side}
    return sizes


def chain(prefix, top, bottom, value, reason):
    _, segments, length = value
    nodes = [top] + [f"{prefix}{index}" for index in range(1, segments)] + [bottom]
    return [f"x{prefix}{index + 1} {nodes[index]} {nodes[index + 1]} VSS sky130_fd_pr__res_high_po "
            f"w={RES_WIDTH:g} l={length:.2f} $ {reason}" for index in range(segments)]


def netlist(sizes):
    unit, cascode = sizes["unit"], sizes["cascode"]
    lines = [".subckt rcosc_reg VDD VSS IREG VDDR", "", "* bias input"]
    lines.append("* IREG pulls its current through a cascoded pmos diode; R_C holds each unit about 0.15 V "
                 "from VDD so that every copy keeps its current from 1.62 to 1.98 V")
    for index in range(1, INPUT_UNITS + 1):
        lines.append(fet(f"pi{index}", "si", "bg", "VDD", "VDD", *unit[:1], unit[1], unit[2],
                         f"unit, gm/id {UNIT_GM_ID} at {UNIT * 1e6:g} uA"))
    for index in range(1, INPUT_UNITS + 1):
        lines.append(fet(f"ci{index}", "bg", "IREG", "si", "VDD", *cascode, f"cascode, gm/id {CASCODE_GM_ID}"))
    lines += chain("rc", "bg", "IREG", sizes["rc"], f"r_c, {CASCODE_DROP:g} V at the input current")

    lines += ["", "* reference"]
    for index in range(1, REFERENCE_UNITS + 1):
        lines.append(fet(f"pr{index}", "sr", "bg", "VDD", "VDD", *unit, "unit copy"))
    for index in range(1, REFERENCE_UNITS + 1):
        lines.append(fet(f"cr{index}", "vref", "IREG", "sr", "VDD", *cascode, "cascode copy"))
    lines.append("* the current comes from a beta multiplier with a res_high_po, so its product with r_ref "
                 "is ptat and free of the resistor's corner")
    lines += chain("rr", "vref", "VSS", sizes["rref"], "r_ref, sets VDDR with the shift diode")

    lines += ["", "* level shift"]
    lines.append(fet("pn", "sn", "bg", "VDD", "VDD", *unit, "unit copy"))
    lines.append(fet("cn", "vn", "IREG", "sn", "VDD", *cascode, "cascode copy"))
    lines.append(fet("nd", "vn", "vn", "VSS", "VSS", *sizes["nmos"], f"nmos diode, gm/id {NMOS_GM_ID}"))
    lines.append(fet("ns", "fb", "vn", "VSS", "VSS", *sizes["nmos"], "feed of the shift diode"))
    lines.append(fet("sh", "fb", "fb", "VDDR", "VDDR", *sizes["shift"],
                     "its v_sg falls as fast as i times r_ref rises"))

    lines += chain("rg", "fb", "sense", sizes["rgate"], "series gate resistor, the loop's break point in the stability bench")

    lines += ["", "* error amplifier"]
    for index in range(1, TAIL_UNITS + 1):
        lines.append(fet(f"pt{index}", "st", "bg", "VDD", "VDD", *unit, "unit copy"))
    for index in range(1, TAIL_UNITS + 1):
        lines.append(fet(f"ct{index}", "tail", "IREG", "st", "VDD", *cascode, "cascode copy"))
    lines.append(fet("ia", "da", "sense", "tail", "tail", *sizes["input"], f"input, gm/id {INPUT_GM_ID}"))
    lines.append(fet("ib", "db", "vref", "tail", "tail", *sizes["input"], f"input, gm/id {INPUT_GM_ID}"))
    lines.append(fet("na", "da", "da", "VSS", "VSS", *sizes["nmirror"], f"diode, gm/id {MIRROR_GM_ID}"))
    lines.append(fet("no", "gate", "da", "VSS", "VSS", *sizes["nmirror"], "output sink"))
    lines.append(fet("nb", "db", "db", "VSS", "VSS", *sizes["nmirror"], f"diode, gm/id {MIRROR_GM_ID}"))
    lines.append(fet("nm", "pd", "db", "VSS", "VSS", *sizes["nmirror"], "copy to the pmos diode"))
    lines.append(fet("pd", "pd", "pd", "VDD", "VDD", *sizes["pmirror"], f"diode, gm/id {PMIRROR_GM_ID}"))
    lines.append(fet("po", "gate", "pd", "VDD", "VDD", *sizes["pmirror"], "output source"))
    lines.append(f"xcc VDDR gate sky130_fd_pr__cap_mim_m3_1 w={sizes['miller'][0]:g} l={sizes['miller'][1]:g} $ "
                 f"miller capacitor, unity gain {PHASE_TARGET_FACTOR:g} times below the output pole at "
                 f"{LOAD_MIN * 1e6:g} uA")

    lines += ["", "* pass device and rail capacitor"]
    lines.append(fet("pp", "VDDR", "gate", "VDD", "VDD", *sizes["pass"],
                     f"gm/id {PASS_GM_ID_SS_COLD} at {(LOAD_MAX + UNIT) * 1e6:g} uA, ss, -40 C"))
    device, length, width, count = sizes["rail"]
    for index in range(1, count + 1):
        lines.append(fet(f"cap{index}", "VSS", "VDDR", "VSS", "VSS", device, length, width,
                         f"rail capacitor, {SPIKE_CHARGE * 1e15:g} fC droops it at most "
                         f"{DROOP_LIMIT * 1e3:g} mV"))
    lines += ["", ".ends rcosc_reg"]
    return "\n".join(lines) + "\n"


def circuit():
    """The bench's circuit lines, between its title and its control block."""
    lines = BENCH.read_text().split(".control")[0].splitlines()[1:]
    return "\n".join(lines) + "\n"


def deck(netlist_text, process, temp, vdd, control):
    return ("rcosc_reg sizing run\n" + spice.header(process, PROCESS_PASSIVES[process], temp, vdd)
            + netlist_text + circuit() + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def printed(log):
    return {name: values[-1] for name, values in spice.printed(log).items()}


def rail(netlist_text, process, temp, vdd, load, folder):
    control = f"alter iload dc = {load}\nop\nprint v(vddr) i(vsup) i(vmload)\n"
    found = printed(spice.run(deck(netlist_text, process, temp, vdd, control), folder))
    return found["v(vddr)"], -found["i(vsup)"] - found["i(vmload)"]


def refine(limit=6):
    """Set R_REF so that VDDR sits at its target at tt, 27 C, 1.8 V and mid load."""
    ohms = None
    for step in range(limit):
        sizes = size(ohms)
        text = netlist(sizes)
        vddr, _ = rail(text, "tt", 27, 1.8, (LOAD_MIN + LOAD_MAX) / 2, RUNS / "refine")
        ohms = sizes["rref"][0] + (VDDR_TARGET - vddr) / (REFERENCE_UNITS * UNIT)
        if abs(vddr - VDDR_TARGET) < 0.3e-3:
            return sizes, step + 1
    return size(ohms), limit


def present():
    """R_REF as drawn in the netlist, so that the report checks the file against the sizes."""
    text = NETLIST.read_text()
    lengths = [float(part.split("l=")[1].split()[0]) for part in text.splitlines() if part.startswith("xrr")]
    return resistance(lengths[0], len(lengths)), text


DEVICES = {
    "pass": [("xpp", "pfet_01v8")],
    "amplifier": [("xpt1", "pfet_01v8_lvt"), ("xct1", "pfet_01v8_lvt"), ("xia", "pfet_01v8_lvt"),
                  ("xib", "pfet_01v8_lvt"), ("xna", "nfet_01v8_lvt"), ("xnb", "nfet_01v8_lvt"),
                  ("xno", "nfet_01v8_lvt"), ("xnm", "nfet_01v8_lvt"), ("xpd", "pfet_01v8"),
                  ("xpo", "pfet_01v8")],
    "reference": [("xpi1", "pfet_01v8_lvt"), ("xci1", "pfet_01v8_lvt"), ("xpr1", "pfet_01v8_lvt"),
                  ("xcr1", "pfet_01v8_lvt"), ("xpn", "pfet_01v8_lvt"), ("xcn", "pfet_01v8_lvt"),
                  ("xnd", "nfet_01v8"), ("xns", "nfet_01v8"), ("xsh", "pfet_01v8")],
}


def margins(netlist_text, process, temp, vdd, load, folder):
    """|V_DS| - |V_dsat| of every device that must stay saturated, at one point."""
    names = [(group, name, device) for group, members in DEVICES.items() for name, device in members]
    probes = [f"@m.xreg.{name}.msky130_fd_pr__{device}" for _, name, device in names]
    control = (f"alter iload dc = {load}\nop\nprint v(ireg)\n"
               + "".join(f"print {probe}[vds] {probe}[vdsat]\n" for probe in probes))
    found = printed(spice.run(deck(netlist_text, process, temp, vdd, control), folder))
    result = {(group, name): abs(found[f"{probe}[vds]"]) - abs(found[f"{probe}[vdsat]"])
              for (group, name, _), probe in zip(names, probes)}
    result[("pin", "IREG")] = found["v(ireg)"]
    return result


LOOP = """alter iload dc = {load}
alter @iseries[acmag] = 1
ac dec 20 1m 1g
let vgj = v(xreg.sense)
let vdj = v(xreg.fb)
set jplot = $curplot
alter @iseries[acmag] = 0
alter @ishunt[acmag] = 1
ac dec 20 1m 1g
let rgate = real({{$jplot}}.vgj[0] - {{$jplot}}.vdj[0])
let tv = -({{$jplot}}.vgj - rgate) / {{$jplot}}.vgj
let iy = (v(xreg.sense) - v(xreg.fb)) / rgate
let ti = -iy / (1 - iy)
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(loop)
let phase = 180 / pi * cph(loop)
set wr_singlescale
wrdata loop.dat mag phase
"""


def loop(netlist_text, process, temp, vdd, load, folder):
    """Loop gain at DC, unity-gain frequency and phase margin, read from the bench's loop probes."""
    spice.run(deck(netlist_text, process, temp, vdd, LOOP.format(load=load)), folder)
    data = np.loadtxt(folder / "loop.dat", ndmin=2)
    frequency, magnitude, phase = data[:, 0], data[:, 1], data[:, 2]
    phase = phase - 360 * np.round(phase[0] / 360)
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        raise RuntimeError(f"{folder}: no unity-gain crossing")
    index = below[0]
    weight = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    unity = math.exp(math.log(frequency[index - 1]) + weight * math.log(frequency[index] / frequency[index - 1]))
    margin = 180 + phase[index - 1] + weight * (phase[index] - phase[index - 1])
    return 20 * math.log10(magnitude[0]), unity, margin


def report():
    sizes = size()
    ohms, text = present()
    expected = sizes["expected"]
    out = [f"R_REF {ohms / 1e3:.1f} kOhm as drawn (tables alone give {sizes['rref'][0] / 1e3:.1f} kOhm), "
           f"R_C {sizes['rc'][0] / 1e3:.0f} kOhm, shift diode V_SG {expected['shift_vsg']:.3f} V from the tables",
           f"rail capacitor {expected['rail'] * 1e12:.2f} pF, {SPIKE_CHARGE * 1e15:g} fC droops it "
           f"{SPIKE_CHARGE / expected['rail'] * 1e3:.1f} mV; miller capacitor {expected['miller'] * 1e12:.2f} pF "
           f"for an output pole of {expected['output_pole'] / 1e6:.2f} MHz at {LOAD_MIN * 1e6:g} uA", ""]

    # rail over corners and temperature, at 1.62 and 1.98 V and both load ends
    jobs, keys = [], []
    for process in PROCESS_PASSIVES:
        for temp in TEMPS:
            for vdd in (1.62, 1.98):
                for load in (LOAD_MIN, LOAD_MAX):
                    keys.append((process, temp, vdd, load))
                    folder = RUNS / f"rail_{process}_{temp}_{vdd}_{load * 1e6:g}"
                    control = f"alter iload dc = {load}\nop\nprint v(vddr) i(vsup) i(vmload)\n"
                    jobs.append((deck(text, process, temp, vdd, control), folder))
    logs = spice.run_many(jobs, workers=2)
    values = {key: printed(log) for key, log in zip(keys, logs)}
    out.append("VDDR (V), lowest and highest over 1.62 to 1.98 V and 3 to 15 uA; window 1.38 to 1.46 V")
    out.append("process " + "".join(f"{temp:>17} C" for temp in TEMPS))
    lowest, highest = 10.0, 0.0
    for process in PROCESS_PASSIVES:
        row = f"{process:8}"
        for temp in TEMPS:
            rails = [values[(process, temp, vdd, load)]["v(vddr)"] for vdd in (1.62, 1.98)
                     for load in (LOAD_MIN, LOAD_MAX)]
            lowest, highest = min(lowest, min(rails)), max(highest, max(rails))
            row += f"  {min(rails):8.4f} {max(rails):8.4f}"
        out.append(row)
    out.append(f"all: {lowest:.4f} to {highest:.4f} V, "
               f"{'inside' if 1.38 <= lowest and highest <= 1.46 else 'outside'} the window")
    line = max(abs(values[(process, temp, 1.98, load)]["v(vddr)"] - values[(process, temp, 1.62, load)]["v(vddr)"])
               for process, temp in (("tt", 27), ("ss", -40), ("ff", 85)) for load in (LOAD_MIN, LOAD_MAX))
    out.append(f"line shift 1.62 to 1.98 V, worst of tt 27 C, ss -40 C, ff 85 C at 3 and 15 uA: "
               f"{line * 1e3:.3f} mV (limit 1 mV)")
    own = {load: -values[("tt", 27, 1.62, load)]["i(vsup)"] - values[("tt", 27, 1.62, load)]["i(vmload)"]
           for load in (LOAD_MIN, LOAD_MAX)}
    out.append("own current at tt, 27 C, 1.62 V, IREG included: "
               + ", ".join(f"{value * 1e6:.2f} uA at {load * 1e6:g} uA of load" for load, value in own.items())
               + " (limit 4 uA)")
    out.append("")

    # saturation margins
    points = [("ss", -40, 1.62), ("ff", 85, 1.98)]
    found = {}
    for process, temp, vdd in points:
        for load in (LOAD_MIN, LOAD_MAX):
            found[(process, load)] = margins(text, process, temp, vdd, load,
                                             RUNS / f"margin_{process}_{load * 1e6:g}")
    out.append("|V_DS| - |V_dsat| (mV) at ss, -40 C, 1.62 V and ff, 85 C, 1.98 V")
    out.append(f"{'group':10} {'device':6}" + "".join(f"{process + ' ' + format(load * 1e6, 'g') + ' uA':>14}"
                                                 for process, _, _ in points for load in (LOAD_MIN, LOAD_MAX)))
    for group, members in DEVICES.items():
        for name, _ in members:
            out.append(f"{group:10} {name:6}" + "".join(f"{found[(process, load)][(group, name)] * 1e3:14.0f}"
                                                       for process, _, _ in points for load in (LOAD_MIN, LOAD_MAX)))
    out.append(f"{'pin':10} {'IREG':6}" + "".join(f"{found[(process, load)][('pin', 'IREG')] * 1e3:14.0f}"
                                                for process, _, _ in points for load in (LOAD_MIN, LOAD_MAX))
               + "  (voltage left to the sink in rcosc_bias)")
    out.append("")

    # loop over load at each corner
    out.append("loop broken at the amplifier input: DC gain (dB), unity-gain frequency (kHz), phase margin (deg)")
    out.append(f"{'corner':18}" + "".join(f"{load:>22g} uA" for load in (3, 6, 9, 12, 15)))
    worst = 1000.0
    for process, temp, vdd in (("tt", 27, 1.8), ("ss", -40, 1.62), ("ff", 85, 1.98)):
        row = f"{process + ' ' + str(temp) + ' C ' + str(vdd) + ' V':18}"
        for load in (3, 6, 9, 12, 15):
            gain, unity, margin = loop(text, process, temp, vdd, load * 1e-6,
                                       RUNS / f"loop_{process}_{load}")
            worst = min(worst, margin)
            row += f"  {gain:6.1f} {unity / 1e3:7.0f} {margin:7.1f}"
        out.append(row)
    out.append(f"smallest phase margin {worst:.1f} deg (limit 45)")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    if args.write:
        sizes, steps = refine()
        NETLIST.write_text(netlist(sizes))
        print(f"R_REF {sizes['rref'][0] / 1e3:.2f} kOhm after {steps} block runs")
    print(report(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
