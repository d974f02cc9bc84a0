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
TAIL_UNITS = 1                # amplifier tail
LOAD_MIN, LOAD_MAX = 3e-6, 15e-6
SPIKE_CHARGE = 150e-15        # largest charge the logic takes from VDDR at one trip
DROOP_LIMIT = 0.015           # droop per spike on the rail capacitor
MOSCAP_DENSITY = 8.4e-15      # inverted nfet_01v8 gate capacitance per um2
MIM_DENSITY, MIM_OFFSET = 2.0e-15, 0.15
CASCODE_DROP = 0.2           # I_REG times R_C at tt, 27 C: the drain-source voltage of each bias unit
GATE_RESISTOR = 10e3          # between amplifier output and pass gate; the stability bench breaks the loop here
PHASE_TARGET_FACTOR = 2.5     # unity-gain frequency this far below the output pole at the smallest load

# gm/ID at tt, 27 C unless named otherwise
UNIT_GM_ID = 15
CASCODE_GM_ID = 16
SHIFT_LENGTH, SHIFT_WIDTH = 4.0, 2.0
NMOS_GM_ID = 15
INPUT_GM_ID = 20
MIRROR_GM_ID = 18          # lvt and weak inversion, so the input pair keeps its drain-source voltage at the low VREF
PMIRROR_GM_ID = 12          # pfet_01v8 like the pass device, so that pd and drive follow VDD alike
PASS_GM_ID_SS_COLD = 14       # at the largest load, ss, -40 C: keeps V_dsat well under the 0.18 V of dropout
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
        "cascode": ("pfet_01v8_lvt", 2.0, width_for("pfet_01v8_lvt", 2.0, CASCODE_GM_ID, UNIT)),
        "shift": ("pfet_01v8", SHIFT_LENGTH, SHIFT_WIDTH),
        "nmos": ("nfet_01v8", 4.0, width_for("nfet_01v8", 4.0, NMOS_GM_ID, UNIT)),
        "input": ("pfet_01v8_lvt", 1.0, width_for("pfet_01v8_lvt", 1.0, INPUT_GM_ID, tail / 2)),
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
    input_gm = gm_id_at("pfet_01v8_lvt", 1.0, sizes["input"][2], tail / 2) * tail / 2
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
    lines.append(fet("pt", "st", "bg", "VDD", "VDD", *unit, "unit copy"))
    lines.append(fet("ct", "tail", "IREG", "st", "VDD", *cascode, "cascode copy"))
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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    sizes = size()
    if args.write:
        NETLIST.write_text(netlist(sizes))
    for key, value in sizes.items():
        print(key, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
