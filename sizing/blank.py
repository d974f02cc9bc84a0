"""Blank time of rcosc_blank from ngspice runs, and the delay resistor that sets it.

    python3 -m sizing.blank            the blank-time table and the chosen length
    python3 -m sizing.blank --write    also writes the length into netlist/rcosc_blank.spice
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from sizing import spice

NETLIST = spice.ROOT / "netlist" / "rcosc_blank.spice"
RUNS = spice.BUILD / "blank" / "sizing"

LENGTHS = (300.0, 350.0, 400.0)
WIDTHS = (1.26, 2.1, 3.0)
# the cell sits on the regulated rail, 1.38 to 1.46 V over corners and temperature
POINTS = (("tt", 27, 1.42), ("ss", -40, 1.38), ("ss", -40, 1.46), ("ff", 85, 1.46), ("ff", 85, 1.38))
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}

# the kick of the well switches flips the raw decision back about 3 ns after a trip, for under 1 ns
# (osc bench at ss, 27 C, code 0 with phr saved); the blank must outlast it with margin, and must end
# well inside the shortest half period (about 48 ns)
BLANK_MIN_NS = 6.0
BLANK_MAX_NS = 20.0


def with_length(text, length, width=None):
    text = re.sub(r"(XDR DA DB VSS sky130_fd_pr__res_high_po w=0.35 l=)\S+", rf"\g<1>{length:g}", text)
    if width is not None:
        area, perimeter = 0.29 * width, 2 * width + 0.58
        text = re.sub(r"(XEP QD DB VDDR VDDR sky130_fd_pr__pfet_01v8 w=)\S+ l=1 ad=\S+ as=\S+ pd=\S+ ps=\S+",
                      rf"\g<1>{width:g} l=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}", text)
    return text


def deck(process, temp, vdd, length, width, passives=None):
    lines = ["rcosc_blank blank time", spice.header(process, passives or PASSIVES[process], temp, vdd),
             with_length(NETLIST.read_text(), length, width),
             "vsup vddr 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 20n 0.2n 0.2n 100n 200n)",
             "rin in phr 1k",
             "cin phr 0 5f",
             "x1 vddr 0 phr ph phb rcosc_blank",
             "cph ph 0 30f",
             "cphb phb 0 30f",
             "* the c-element's state at the operating point is arbitrary, so it starts low with its input",
             ".ic v(x1.q)=0 v(x1.qn)={vdd} v(x1.da)={vdd} v(x1.db)={vdd} v(x1.qd)=0 v(x1.nqd)={vdd}",
             ".control",
             "set num_threads=1",
             "tran 20p 240n",
             "let half = 0.5 * v(vddr)",
             "meas tran q_rise when v(x1.q)=half rise=1",
             "meas tran d_rise when v(x1.nqd)=half fall=1",
             "meas tran q_fall when v(x1.q)=half fall=1",
             "meas tran d_fall when v(x1.nqd)=half rise=1",
             "let blank_rise_ns = (d_rise - q_rise) * 1e9",
             "let blank_fall_ns = (d_fall - q_fall) * 1e9",
             "meas tran in_rise when v(phr)=half rise=1",
             "meas tran ph_rise when v(ph)=half rise=1",
             "let pass_ns = (ph_rise - in_rise) * 1e9",
             'echo "blank_rise_ns = $&blank_rise_ns"',
             'echo "blank_fall_ns = $&blank_fall_ns"',
             'echo "pass_ns = $&pass_ns"',
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(point):
    process, temp, vdd, length, width = point
    folder = RUNS / f"{process}_{temp}_{vdd}_l{length:g}_w{width:g}"
    figures = spice.measures(spice.run(deck(process, temp, vdd, length, width), folder))
    return point, figures


def table():
    points = [(process, temp, vdd, length, width)
              for width in WIDTHS for length in LENGTHS for process, temp, vdd in POINTS]
    with ThreadPoolExecutor(1) as pool:
        return dict(pool.map(run, points))


def choose(results):
    """Width and length whose blank times lie inside the window at every point, best centred in it."""
    best, margin = None, -math.inf
    for width in WIDTHS:
        for length in LENGTHS:
            times = [value for (p, t, v, l, w), f in results.items() if (l, w) == (length, width)
                     for value in (f["blank_rise_ns"], f["blank_fall_ns"])]
            spare = min(math.log(min(times) / BLANK_MIN_NS), math.log(BLANK_MAX_NS / max(times)))
            if spare > margin:
                best, margin = (width, length), spare
    if margin < 0:
        raise RuntimeError("no width and length give a blank time inside the window at every point")
    return best


def current_size():
    """Width of xep and length of the delay resistor in the netlist."""
    text = NETLIST.read_text()
    length = float(re.search(r"XDR DA DB VSS sky130_fd_pr__res_high_po w=0.35 l=(\S+)", text).group(1))
    width = float(re.search(r"XEP QD DB VDDR VDDR sky130_fd_pr__pfet_01v8 w=(\S+)", text).group(1))
    return width, length


def report(results=None):
    results = results or table()
    out = ["blank time of rcosc_blank (ns), from q to the inverted delayed state, and the pass delay phr to ph",
           "xep w um  length um  process  T C   VDD   rise   fall   pass"]
    for (process, temp, vdd, length, width), f in sorted(results.items(), key=lambda item: (item[0][4], item[0][3], item[0][:3])):
        out.append(f"{width:8g}  {length:9g}  {process:7s} {temp:4d} {vdd:5.2f} {f['blank_rise_ns']:6.2f} "
                   f"{f['blank_fall_ns']:6.2f} {f['pass_ns']:6.2f}")
    try:
        width, length = choose(results)
        out.append(f"window {BLANK_MIN_NS:g} to {BLANK_MAX_NS:g} ns at every point: "
                   f"xep w={width:g} um, delay resistor l={length:g} um")
    except RuntimeError as error:
        out.append(f"window {BLANK_MIN_NS:g} to {BLANK_MAX_NS:g} ns: {error}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write", action="store_true")
    args = parser.parse_args(argv)
    results = table()
    print(report(results))
    if args.write:
        width, length = choose(results)
        NETLIST.write_text(with_length(NETLIST.read_text(), length, width))
    return 0


if __name__ == "__main__":
    sys.exit(main())
