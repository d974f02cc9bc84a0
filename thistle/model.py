"""Real-number model against the transistors: block quantities at the corner, the SystemVerilog model in
Verilator and Icarus, and the whole circuit at all 32 codes.

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER,
$SIGNOFF_TEMP, $SIGNOFF_VDD), through a [[bench]] entry named model with cell set to the seven blocks and
minutes = 30; the entry is not in signoff/rcosc.toml yet (one corner took 31 CPU-minutes and 16 minutes on
two workers at tt, see signoff/pending).
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thistle import measure, trim

ROOT = Path(__file__).resolve().parent.parent
CODES = range(32)
COARSE = (0.45, 1.35, 0.05)
# the next code's threshold lies within 12 mV of the last one moved by the last step (a trim step is about
# 8 mV); a cubic through 4 mV steps finds it within 0.1 uV of one through 2 mV steps
FINE = (0.012, 0.004)
CHUNKS = 4
AC_HZ = 1e6
# the capacitance moves 0.12% from code 0 to 31 at tt, and is linear in the code between these
CAP_CODES = (0, 16, 31)
# delay and charge runs at these codes only, linear in the code between them; they step where the top bit
# turns on, so code 15 is run beside 16
DELAY_CODES = (0, 8, 15, 16, 24, 31)
# the forced ramp starts this far below the window and runs this many half periods, each guessed at the
# swing over the slower slope plus this much
MARGIN = 0.015
HALVES = 5
GUESS = 15e-9
# whole periods of the whole circuit after measure.SETTLE
PERIODS = 3
# the integrator's capacitor, and the width in volts of ph over which its current turns
INTEGRATOR = 1e-12
SHARPNESS = 0.02
STEP = "0.1n"
# baseline window of each phase's steady current, before the edge that ends it
BEFORE = (-12e-9, -2e-9)


BenchError = trim.BenchError
run_deck = trim.run_deck


def top_loads():
    """Integrating capacitor and wire loads of the top cell, with its ground renamed for a flat deck."""
    lines = []
    for line in (ROOT / "netlist" / "rcosc.spice").read_text().splitlines():
        if re.match(r"(?i)^(xcint|cw)", line):
            lines.append(re.sub(r"\bVSS\b", "0", line.split("$")[0]).strip())
    if not any(line.lower().startswith("xcint") for line in lines):
        raise BenchError("netlist/rcosc.spice holds no integrating capacitor xcint")
    return lines


def bits(code):
    return [(code >> bit) & 1 for bit in range(4, -1, -1)]


def core(header, netlist, title, capacitor):
    """Reference, rail, ramp and transconductor of the core, with cin split by ammeters on each side."""
    lines = [title, f".include {header}", f".include {netlist}",
             "vsup sup 0 {vdd}", "rsup sup vdd 10",
             "xbias vdd 0 irp irq icmp ireg vtg rcosc_bias",
             "xreg vdd 0 ireg vddr rcosc_reg",
             "xgm vddr 0 vc cinm ph phb vtg t4 t3 t2 t1 t0 rcosc_gm",
             "xramp vdd 0 irp irq vc cinr ph phb rcosc_ramp",
             "vm1 cin cinm 0", "vmr cinr cin 0"]
    lines += [line for line in top_loads() if capacitor or not line.lower().startswith("xcint")]
    lines += [".nodeset v(xbias.vp)={vdd-0.45} v(xbias.vn)=0.59 v(xbias.vq)={vdd-0.45} v(xbias.vc)=0.59"
              " v(xbias.vnc)=0.8 v(xbias.vpc)={vdd-0.8}"]
    return lines


def gm_deck(header, netlist, codes):
    """DC sweeps of vc in both well states, cin held at the comparator's own input level.

    A coarse sweep finds the first code's thresholds; each later code's sweep is centred on the last
    threshold moved by the last step between codes, and is written for the fit. The capacitance is taken
    at the codes of CAP_CODES only."""
    lines = core(header, netlist, "model: transconductance, currents and capacitance", True)
    lines += [f"et{4 - index} t{4 - index} 0 sup 0 0" for index in range(5)]
    lines += ["vvc vc 0 dc 0.9 ac 1", "vcin cin 0 0.75",
              "eph ph 0 vddr 0 1", "ephb phb 0 vddr 0 0",
              "xcomp vddr 0 cinc icmp phr rcosc_comp", "cphr phr 0 2f"]
    start, stop, step = COARSE
    reach, fine = FINE
    control = [".control", "set num_threads=1", "set wr_singlescale", "op",
               "let level = v(cinc)", "echo \"cin_level = $&level\"", "alter vcin dc = $&level"]
    for order, code in enumerate(codes):
        control += [f"alter et{4 - index} gain = {bit}" for index, bit in enumerate(bits(code))]
        for state, (ph, phb) in (("h", (1, 0)), ("l", (0, 1))):
            control += [f"alter eph gain = {ph}", f"alter ephb gain = {phb}"]
            if order == 0:
                control += [f"dc vvc {start} {stop} {step}", "let excess = i(vmr) - i(vm1)",
                            "meas dc trip when excess=0 fall=1", f"set trip_{state} = $&trip",
                            f"set move_{state} = 0"]
            control += [f"let lower = $trip_{state} + $move_{state} - {reach}",
                        f"let upper = $trip_{state} + $move_{state} + {reach}",
                        f"dc vvc $&lower $&upper {fine}",
                        f"wrdata gm_{code}_{state}.dat i(vm1) i(vmr) i(vvc)",
                        "let excess = i(vmr) - i(vm1)",
                        "meas dc trip when excess=0 fall=1"]
            if order > 0:
                control += [f"let move = trip - $trip_{state}", f"set move_{state} = $&move"]
            control += [f"set trip_{state} = $&trip"]
            if code in CAP_CODES:
                control += [f"alter vvc dc = $trip_{state}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                            f"let cap = -imag(i(vvc))/(2*pi*{AC_HZ:g})",
                            f"echo \"cap_{code}_{state} = $&cap\""]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def threshold(vc, current_1, reference):
    """vc at which current_1 meets the reference current, from a cubic through the four nearest points."""
    vc, excess = np.asarray(vc, float), np.asarray(reference, float) - np.asarray(current_1, float)
    if vc.size < 4 or vc.shape != excess.shape or not np.all(np.isfinite(excess)):
        raise measure.MeasureError("a threshold needs four or more finite points")
    if np.any(np.diff(vc) <= 0):
        raise measure.MeasureError("vc must rise through the sweep")
    sign = np.nonzero(np.diff(np.sign(excess)) != 0)[0]
    if sign.size != 1:
        raise measure.MeasureError(f"the excess current changes sign {sign.size} times in the sweep")
    first = int(np.clip(sign[0] - 1, 0, vc.size - 4))
    window = slice(first, first + 4)
    centre = vc[sign[0]]
    fit = np.polyfit(vc[window] - centre, excess[window], 3)
    roots = [root.real + centre for root in np.roots(fit) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if vc[window][0] <= root <= vc[window][-1]]
    if len(inside) != 1:
        raise measure.MeasureError("no single threshold inside the fit window")
    return float(inside[0])


def edge_terms(time, vc, ph, current, high, low, rail):
    """Delays and injected charges of the last upper and lower trips of a forced vc ramp.

    current is the current that the ramp's source drives into vc. A delay runs from vc's crossing of its
    static threshold to the edge of ph. A charge is what the circuit itself puts on vc from just before
    that edge to just before the next one, beyond the steady currents of the two phases: the current that
    the switched source delivers settles for some 40 ns after each edge, most of a half period."""
    time, vc, ph, current = (np.asarray(values, float) for values in (time, vc, ph, current))
    level = rail / 2
    results = {}
    for name, threshold_level, vc_edge, ph_edge, ph_next in (("high", high, "rise", "fall", "rise"),
                                                             ("low", low, "fall", "rise", "fall")):
        crossings = measure.crossings(time, vc, threshold_level, vc_edge)
        if crossings.size == 0:
            raise measure.MeasureError(f"vc never crosses the {name} threshold")
        edges = measure.crossings(time, ph, level, ph_edge)
        nexts = measure.crossings(time, ph, level, ph_next)
        pairs = [(start, edges[edges > start][0]) for start in crossings if np.any(edges > start)]
        if not pairs:
            raise measure.MeasureError(f"ph has no {ph_edge} edge after the {name} threshold")
        # the last trip with its baseline before it and its next edge, past the next baseline, in the record
        trips = [(start, edge, nexts[nexts > edge][0]) for start, edge in pairs
                 if edge + BEFORE[0] >= time[0] and np.any(nexts > edge)]
        trips = [(start, edge, following) for start, edge, following in trips if following + BEFORE[0] > edge]
        if not trips:
            raise measure.MeasureError(f"the record ends before the phase after the {name} trip")
        start, edge, following = trips[-1]
        before = _mean(time, current, edge + BEFORE[0], edge + BEFORE[1])
        after = _mean(time, current, following + BEFORE[0], following + BEFORE[1])
        first, last = edge + BEFORE[1], following + BEFORE[0]
        total = _mean(time, current, first, last) * (last - first)
        steady = before * -BEFORE[1] + after * (last - edge)
        results[f"delay_{name}"] = float(edge - start)
        results[f"kick_{name}"] = float(-(total - steady))
    return results


def _mean(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def parse_echo(log, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", log)
    if len(found) != 1:
        raise BenchError(f"the log gives {name} {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number") from None


def statics(folder, code):
    """Thresholds and currents of one code from its sweeps."""
    values = {}
    for state in ("h", "l"):
        wave = measure.read_wrdata(folder / f"gm_{code}_{state}.dat", ["current_1", "reference", "vc_current"])
        vc = wave["time"]
        trip = threshold(vc, wave["current_1"], wave["reference"])
        values[f"v_{state}"] = trip
        values[f"i_ref_{state}"] = float(np.interp(trip, vc, wave["reference"]))
        values[f"i_vc_{state}"] = float(np.interp(trip, vc, wave["vc_current"]))
    i_ref = (values["i_ref_h"] + values["i_ref_l"]) / 2
    out = {"gm_high": i_ref / values["v_h"], "gm_low": i_ref / values["v_l"], "i_ref": i_ref,
           "i_charge": values["i_vc_h"], "i_discharge": -values["i_vc_l"],
           "v_high": values["v_h"], "v_low": values["v_l"]}
    if not (out["v_high"] > out["v_low"] > 0 and out["i_charge"] > 0 and out["i_discharge"] > 0):
        raise BenchError(f"code {code}: block quantities out of order {out}")
    return out


def capacitances(logs):
    """Capacitance of every code, the mean of both well states, linear in the code between CAP_CODES."""
    found = [np.mean([parse_echo(logs, f"cap_{code}_{state}") for state in ("h", "l")]) for code in CAP_CODES]
    if any(not value > 0 for value in found):
        raise BenchError(f"capacitances {found} are not positive")
    return dict(zip(CODES, (float(value) for value in np.interp(list(CODES), CAP_CODES, found))))


def delay_deck(header, netlist, code, block):
    """The comparator, the blank cell and the buffer on the real cin and ph loads, with vc forced by an ideal
    integrator at the block's slopes that turns at each ph edge, so the comparator sees the real history of vc."""
    rise, fall = block["i_charge"] / block["cap"], block["i_discharge"] / block["cap"]
    high, low = block["v_high"], block["v_low"]
    half = (high - low) / min(rise, fall) + GUESS
    stop = (high - low + MARGIN) / rise + GUESS + HALVES * half
    slope = f"{(rise + fall) / 2 * INTEGRATOR:.6e}*tanh((v(ph)-v(vddr)/2)/{SHARPNESS})+{(rise - fall) / 2 * INTEGRATOR:.6e}"
    lines = core(header, netlist, f"model: comparator delays and injected charge at code {code}", False)
    lines += [f".include {trim.CELLS}", "vlogic logic 0 {vdd}"]
    lines += [f"et{4 - index} t{4 - index} 0 sup 0 {bit}" for index, bit in enumerate(bits(code))]
    lines += [f"bint 0 ramp i={slope}", f"cint ramp 0 {INTEGRATOR:g}", f".ic v(ramp)={low - MARGIN:.6f}",
              "evc vce 0 ramp 0 1", "vvc vcs vce 0", "rvc vcs vc 10",
              "xcomp vddr 0 cin icmp phr rcosc_comp",
              "xblank vddr 0 phr ph phb rcosc_blank",
              "xbuf vdd 0 ph phb clk rcosc_buf",
              "xff clk 0 0 0 logic logic q sky130_fd_sc_hd__dfxtp_1", "cwire clk 0 20f"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "save v(vc) v(ph) v(vddr) i(vvc)",
              "option trtol=1", f"tran {STEP} {stop:.6e}", "wrdata edges.dat v(vc) v(ph) v(vddr) i(vvc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dynamics(folder, block):
    wave = measure.read_wrdata(folder / "edges.dat", ["vc", "ph", "rail", "source"])
    rail = float(np.mean(wave["rail"]))
    # the source's branch current flows from vcs into it, so the current into vc is its negative
    return edge_terms(wave["time"], wave["vc"], wave["ph"], -wave["source"], block["v_high"], block["v_low"], rail)


QUANTITIES = ("gm_high", "gm_low", "i_ref", "i_charge", "i_discharge", "cap", "q_high", "q_low",
              "delay_high", "delay_low")


def parameters(blocks, edges):
    """Model parameters of every code; the delay and charge terms are linear in the code between their runs."""
    table = {code: {name: blocks[code][name] for name in QUANTITIES[:6]} for code in CODES}
    runs = sorted(edges)
    for name, source, sign in (("q_high", "kick_high", 1), ("q_low", "kick_low", -1),
                               ("delay_high", "delay_high", 1), ("delay_low", "delay_low", 1)):
        values = np.interp(list(CODES), runs, [sign * edges[code][source] for code in runs])
        for code in CODES:
            table[code][name] = float(values[code])
    return table


def include(table, corner):
    """The model's parameter functions, one case per code."""
    lines = [f"// written by python3 -m thistle.model at corner {corner}: change the generator, not this file"]
    for name in QUANTITIES:
        lines += ["", f"function automatic real {name}(input logic [4:0] code);", "  case (code)"]
        lines += [f"    5'd{code}: return {table[code][name]:.9e};" for code in CODES]
        lines += ["    default: return 0.0;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


def simulate_model(folder, params):
    """The model's frequency per code from Verilator and from Icarus, each built in a folder of its own."""
    sources = [str(ROOT / "model" / "rcosc.sv"), str(ROOT / "model" / "rcosc_tb.sv")]
    steps = {
        "verilator": [["verilator", "--binary", "--timing", "--sched-zero-delay", "--build-jobs", "1", f"-I{params}",
                       "--top-module", "rcosc_tb", "-Mdir", "obj", *sources], ["obj/Vrcosc_tb"]],
        "icarus": [["iverilog", "-g2012", "-I", str(params), "-s", "rcosc_tb", "-o", "rcosc_tb.vvp", *sources],
                   ["vvp", "-n", "rcosc_tb.vvp"]],
    }
    results = {}
    for simulator, (build, run) in steps.items():
        work = folder / simulator
        work.mkdir(parents=True, exist_ok=True)
        for step, name in ((build, "build.log"), (run, "run.log")):
            done = subprocess.run(step, cwd=work, capture_output=True, text=True, timeout=900)
            (work / name).write_text(done.stdout + done.stderr)
            if done.returncode != 0:
                raise BenchError(f"{simulator}: {step[0]} failed, see {work / name}")
        results[simulator] = model_frequencies(done.stdout)
    return results


def model_frequencies(text):
    """Frequency per code from the testbench's lines; every code must appear once."""
    found = {}
    for code, value in re.findall(r"(?m)^code (\d+) freq_hz (\S+)$", text):
        if int(code) in found:
            raise measure.MeasureError(f"code {code} is printed twice")
        try:
            found[int(code)] = float(value)
        except ValueError:
            raise measure.MeasureError(f"code {code}: {value} is not a number") from None
    if sorted(found) != list(CODES):
        raise measure.MeasureError(f"the model printed codes {sorted(found)}, not 0 to 31")
    if any(not np.isfinite(value) or value <= 0 for value in found.values()):
        raise measure.MeasureError("a model frequency is not positive")
    return found


def error_pct(model_hz, transistor_mhz):
    """Largest |model / transistors - 1| over the codes, in percent."""
    if sorted(model_hz) != sorted(transistor_mhz) or not model_hz:
        raise measure.MeasureError("the model and the transistors cover different codes")
    ratios = [model_hz[code] / (1e6 * transistor_mhz[code]) - 1.0 for code in model_hz]
    if any(not np.isfinite(ratio) for ratio in ratios):
        raise measure.MeasureError("a frequency is missing")
    return 100.0 * max(abs(ratio) for ratio in ratios)


def whole_deck(header, netlist, code, temp, vdd, block):
    """The trim bench's whole-circuit deck, with vc started inside the window and a record of PERIODS whole
    periods after the settling time."""
    fixture = trim.fixture(code, temp, vdd)
    if not fixture[-1].startswith(".ic v(xdut.vc)="):
        raise BenchError("the trim bench's fixture no longer ends with the start of vc")
    fixture[-1] = f".ic v(xdut.vc)={(block['v_high'] + block['v_low']) / 2:.4f}"
    period = block["cap"] * (block["v_high"] - block["v_low"]) * (1 / block["i_charge"] + 1 / block["i_discharge"])
    stop = measure.SETTLE + (PERIODS + 1) * 1.2 * (period + 2 * GUESS)
    body = [f"trim code {code} at {temp} C and {vdd} V", f".include {header}", f".include {netlist}",
            f".include {trim.CELLS}", (ROOT / "netlist" / "rcosc.spice").read_text()]
    body += fixture
    body += [".control", "set num_threads=1", "set wr_singlescale", "option trtol=1", "save v(clk)",
             f"tran {trim.STEP} {stop:.4e}", "wrdata clk.dat v(clk)", ".endc", ".end"]
    return "\n".join(body) + "\n"


def whole(folder, text, temp, vdd):
    """Frequency of the whole circuit in MHz, over the whole periods after the settling time."""
    run_deck(folder, text, temp)
    wave = measure.read_wrdata(folder / "clk.dat", ["clk"])
    skip = measure.settled_skip(wave["time"], wave["clk"], vdd / 2, skip=trim.SKIP)
    return measure.frequency(wave["time"], wave["clk"], vdd / 2, skip) / 1e6


def evaluate(header, netlist, folder, corner, temp, vdd, workers):
    size = 32 // CHUNKS
    chunks = [list(range(start, start + size)) for start in range(0, 32, size)]
    with ThreadPoolExecutor(workers) as pool:
        sweeps = [pool.submit(run_deck, folder / f"gm{index}", gm_deck(header, netlist, chunk), temp)
                  for index, chunk in enumerate(chunks)]
        blocks = {}
        logs = ""
        for index, (chunk, sweep) in enumerate(zip(chunks, sweeps)):
            logs += sweep.result()
            for code in chunk:
                blocks[code] = statics(folder / f"gm{index}", code)
        for code, cap in capacitances(logs).items():
            blocks[code]["cap"] = cap
        runs = {code: pool.submit(run_deck, folder / f"edges{code}", delay_deck(header, netlist, code, blocks[code]),
                                  temp) for code in DELAY_CODES}
        wholes = {code: pool.submit(whole, folder / "whole" / f"c{code}",
                                    whole_deck(header, netlist, code, temp, vdd, blocks[code]), temp, vdd)
                  for code in CODES}
        edges = {}
        for code, run in runs.items():
            run.result()
            edges[code] = dynamics(folder / f"edges{code}", blocks[code])
        transistor_mhz = {code: future.result() for code, future in wholes.items()}

    table = parameters(blocks, edges)
    params = folder / "params"
    params.mkdir(parents=True, exist_ok=True)
    (params / "rcosc_params.svh").write_text(include(table, corner))
    model_hz = simulate_model(folder, params)

    errors = {simulator: error_pct(values, transistor_mhz) for simulator, values in model_hz.items()}
    figures = {"error_pct": max(errors.values()),
               "verilator_error_pct": errors["verilator"], "icarus_error_pct": errors["icarus"],
               "simulator_difference_pct": 100.0 * max(abs(model_hz["verilator"][code] / model_hz["icarus"][code] - 1.0)
                                                       for code in CODES)}
    record = {"corner": corner, "blocks": blocks, "edges": edges, "parameters": table,
              "transistor_mhz": transistor_mhz, "model_hz": model_hz}
    return figures, record


def main(argv=None):
    parser = argparse.ArgumentParser()
    # signoff runs the three corners side by side, so each takes a third of the cores
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 1) // 3))
    args = parser.parse_args(argv)
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]
        temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set or not a number; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        figures, record = evaluate(header, netlist, folder, corner, temp, vdd, args.workers)
    except (BenchError, measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
