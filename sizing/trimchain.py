"""Trim segments and integrating capacitor from whole-circuit runs at codes 0, 16 and 31.

    python3 -m sizing.trimchain [--sigma 1.0] [--workers 4] [--write]

At 27 C and 1.8 V each process corner runs the whole circuit at codes 0, 16 and 31. The frequency
follows a power of the chain resistance, f = A R^-w, which a fit through the three codes gives at each
corner. The chain is then solved so that code 0 keeps the
largest resistance that V_SB allows and reaches 8 MHz on a part 3 sigma fast at ff (through the
capacitor), code 31 reaches it on a part 3 sigma slow at ss, and code 16 sits at the centre frequency at
tt; bits 0 to 3 stay binary in ohms with each segment's head resistance and its switch counted.
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sizing import spice
from thistle import trim

GM = spice.ROOT / "netlist" / "rcosc_gm.spice"
TOP = spice.ROOT / "netlist" / "rcosc.spice"
PROCESSES = {"tt": "nom", "ss": "high", "ff": "low"}
CODES = (0, 16, 31)
TARGET_MHZ, CENTRE_MHZ = 8.0, 7.64
SPARE = 1.0025
SEGMENT = re.compile(r"(?m)^X(R\d) (\S+) (\S+) VSS sky130_fd_pr__res_high_po w=(\S+) l=([\d.]+)")
SWITCH_OHMS = 100.0

# cap_mim_m3_1 area capacitance and width offset at nominal, from the kit's parameters
CAP_AREA, CAP_OFFSET = 2.0e-15, 0.15


def segment_ohms(length, width):
    """res_high_po segment at nominal sheet resistance, from the kit's model card."""
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return 345.8312 / (effective + 0.1558) + 325.0 * (length + 0.247) / effective


def segment_length(ohms, width):
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    return (ohms - 345.8312 / (effective + 0.1558)) / 325.0 * effective - 0.247


def segments():
    return {name: (float(width), float(length)) for name, _, _, width, length in SEGMENT.findall(GM.read_text())}


def chain(code, drawn):
    """Chain resistance at a code: the base R5 and every segment whose bit is 0, each shorted bit leaving its switch."""
    total = segment_ohms(drawn["R5"][1], drawn["R5"][0])
    for bit in range(5):
        width, length = drawn[f"R{bit}"]
        total += SWITCH_OHMS if (code >> bit) & 1 else segment_ohms(length, width)
    return total


def cap_side():
    line = re.search(r"(?m)^xcint .* w=([\d.]+) l=([\d.]+)", TOP.read_text())
    return float(line.group(1))


def run(job):
    folder, process, code = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(process, PROCESSES[process], 27, 1.8))
    leaves = "".join((spice.ROOT / "netlist" / f"{name}.spice").read_text()
                     for name in ("rcosc_bias", "rcosc_reg", "rcosc_gm", "rcosc_comp", "rcosc_blank",
                                  "rcosc_ramp", "rcosc_buf"))
    (folder / "cells.spice").write_text(leaves)
    return trim.simulate((folder / "header.spice", folder / "cells.spice", folder, code, 27, 1.8))


def measure_codes(workers):
    jobs = [(spice.BUILD / "trimchain" / f"{process}_c{code}", process, code) for process in PROCESSES for code in CODES]
    with ThreadPoolExecutor(workers) as pool:
        return {(job[1], job[2]): value for job, value in zip(jobs, pool.map(run, jobs))}


def solve(found, sigma_pct, r_code0=None):
    """Linear chain from code 0 to code 31 and the capacitor scale k (all frequencies divide by k)."""
    drawn = segments()
    law = {}
    for process in PROCESSES:
        ohms = np.log([chain(code, drawn) for code in CODES])
        freq = np.log([found[(process, code)] for code in CODES])
        law[process] = np.polyfit(ohms, freq, 2)
    margin = 3 * sigma_pct / 100
    fast_end, slow_end = TARGET_MHZ / (1 + margin), TARGET_MHZ / (1 - margin)

    def predicted(process, ohms, scale=1.0):
        return math.exp(np.polyval(law[process], math.log(ohms))) / scale

    def ohms_for(process, mhz, scale):
        low, high = math.log(2e3), math.log(2e5)
        for _ in range(60):
            middle = 0.5 * (low + high)
            if predicted(process, math.exp(middle), scale) > mhz:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))

    # code 0 keeps the chain's largest resistance, which V_SB bounds; the capacitor puts code 0 at 8 MHz
    # on a part 3 sigma fast at ff and code 31 reaches it on a part 3 sigma slow at ss, each with 0.25% to
    # spare. A linear chain then leaves code 16 low at tt, because the corners spread unevenly about tt
    # and the frequency goes as a power of R, so bit 4 is made longer than sixteen steps by extra ohms,
    # which lifts code 16 to the centre frequency and leaves one larger step, from code 15 to 16.
    r_code0 = r_code0 or chain(0, drawn)
    scale = predicted("ff", r_code0) / (fast_end / SPARE)
    r_code31 = ohms_for("ss", slow_end * SPARE, scale)
    low, high = 0.0, 0.3 * (r_code0 - r_code31)
    for _ in range(60):
        extra = 0.5 * (low + high)
        step = (r_code0 - r_code31 - extra) / 31
        r_code16 = r_code0 - 16 * step - extra
        if predicted("tt", r_code16) / scale < CENTRE_MHZ:
            low = extra
        else:
            high = extra
    weights = [step * 2 ** bit for bit in range(4)] + [16 * step + extra]
    side = cap_side()
    new_side = math.sqrt((side + CAP_OFFSET) ** 2 * scale) - CAP_OFFSET
    return {"law": law, "cap_side": new_side, "weights": weights, "extra": extra, "base": r_code31 - 5 * SWITCH_OHMS,
            "drawn": drawn, "r0": r_code0, "r16": r_code16, "r31": r_code31, "scale": scale,
            "predicted": lambda process, ohms: predicted(process, ohms, scale),
            "fast_end": fast_end, "slow_end": slow_end}


def lengths(plan):
    """Segment lengths for the solved weights: a set bit leaves its switch's resistance in the chain."""
    out = {}
    for bit in range(5):
        width = plan["drawn"][f"R{bit}"][0]
        out[f"R{bit}"] = segment_length(plan["weights"][bit] + SWITCH_OHMS, width)
    out["R5"] = segment_length(plan["base"], plan["drawn"]["R5"][0])
    return out


def report(found, plan):
    out = ["frequency at 27 C, 1.8 V (MHz) from whole-circuit runs",
           f"{'process':8}" + "".join(f"{'code ' + str(code):>10}" for code in CODES)]
    for process in PROCESSES:
        out.append(f"{process:8}" + "".join(f"{found[(process, code)]:10.4f}" for code in CODES))
    out.append(f"capacitor side {cap_side():.2f} um -> {plan['cap_side']:.2f} um for {CENTRE_MHZ} MHz at tt, code 16")
    fast = 100 * (TARGET_MHZ / plan["predicted"]("ff", plan["r0"]) - 1)
    out.append(f"chain: code 0 {plan['r0']:.0f} ohm (a part {fast:.2f}% fast at ff still reaches 8 MHz), "
               f"code 16 {plan['r16']:.0f} ohm, code 31 {plan['r31']:.0f} ohm (8 MHz at ss on {plan['slow_end']:.3f})")
    out.append("bit weights (ohm): " + ", ".join(f"{weight:.0f}" for weight in plan["weights"])
               + f"; bit 4 is {plan['extra']:.0f} ohm ({plan['extra'] / plan['weights'][0]:.2f} steps) over sixteen steps")
    chain_ohms = [plan["r0"] - sum(weight for bit, weight in enumerate(plan["weights"]) if (code >> bit) & 1)
                  for code in range(32)]
    for process in PROCESSES:
        freqs = [plan["predicted"](process, ohms) for ohms in chain_ohms]
        steps = [100 * (freqs[code + 1] / freqs[code] - 1) for code in range(31)]
        nearest = min(range(32), key=lambda code: abs(freqs[code] - TARGET_MHZ))
        out.append(f"{process}: predicted {freqs[0]:.3f} to {freqs[31]:.3f} MHz, code 16 {freqs[16]:.3f} MHz, "
                   f"nearest code {nearest} at {freqs[nearest]:.3f} MHz, largest step {max(steps):.2f}%")
    return "\n".join(out)


def write(plan):
    text = GM.read_text()
    for name, length in lengths(plan).items():
        text = re.sub(rf"(?m)^(X{name} \S+ \S+ VSS sky130_fd_pr__res_high_po w=\S+ l=)[\d.]+", rf"\g<1>{length:.2f}", text)
    text = re.sub(r"(?m)^\* bits 0 to 3 are binary.*\n\*.*$",
                  "* bits 0 to 3 are binary in ohms with each switch's own on-resistance and the segment's head resistance counted,\n"
                  f"* {plan['weights'][0]:.0f} ohm a step; bit 4 is {plan['extra'] / plan['weights'][0]:.2f} steps longer than sixteen, "
                  "so that code 16 sits at the centre at tt (sizing.trimchain)", text)
    GM.write_text(text)
    top = TOP.read_text()
    side = f"{plan['cap_side']:.2f}"
    farads = CAP_AREA * (plan["cap_side"] + CAP_OFFSET) ** 2
    top = re.sub(r"(?m)^xcint .*$", f"xcint vc VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ {farads * 1e12:.3f} pF, "
                 f"code 16 at {CENTRE_MHZ} MHz at tt (sizing.trimchain)", top)
    TOP.write_text(top)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--sigma", type=float, default=1.0, help="mismatch sigma/mean in percent to cover at 3 sigma")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--r0", type=float, help="chain resistance at code 0 in ohms (default: as drawn)")
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    found = measure_codes(args.workers)
    plan = solve(found, args.sigma, args.r0)
    print(report(found, plan))
    if args.write:
        write(plan)
        print(f"wrote {GM} and {TOP}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
