"""Comparator delay tables from a block fixture: rcosc_comp on the real CIN network, with M1's gate ramped at the VC slope.

    python3 -m sizing.comp
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import spice

RUNS = spice.BUILD / "comp"
NETLIST = spice.ROOT / "netlist"
CELLS = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TEMPS = (-40, -10, 27, 55, 85)
PASSIVES = {"tt": "nom", "ss": "high", "ff": "low"}
CORNER_OF = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", -40, 1.62), "ff_hot": ("ff", 85, 1.98)}

# segments left in series at code 16, where bit 4 is shorted
CODE16_SEGMENTS = ("XR5", "XR3", "XR2", "XR1", "XR0")

# gate ramp either side of each threshold
OVERDRIVE = 0.03
SETTLE = 10e-9

# first-stage sink units and snap cross-coupled widths tried, from the diode width up
UNITS = (1, 2, 3)
CROSS = (0.5, 0.55, 0.625)

# plan limits
DELAY_SHARE_MAX = 0.12
SUPPLY_SHARE_MAX = 0.002


def cap_geometry():
    text = (NETLIST / "rcosc.spice").read_text()
    match = re.search(r"(?m)^xcint\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text)
    if not match:
        raise ValueError("netlist/rcosc.spice has no cap_mim_m3_1 line for xcint")
    return float(match.group(1)), float(match.group(2))


def device(line, width):
    """A kit mosfet line at another width, with its junction areas and perimeters."""
    line = re.sub(r"\bw=\S+", f"w={width:g}", line)
    line = re.sub(r"\bad=\S+", f"ad={0.29 * width:.4g}", line)
    line = re.sub(r"\bas=\S+", f"as={0.29 * width:.4g}", line)
    line = re.sub(r"\bpd=\S+", f"pd={2 * width + 0.58:.4g}", line)
    return re.sub(r"\bps=\S+", f"ps={2 * width + 0.58:.4g}", line)


def present():
    """Sink units and cross-coupled width that the netlist carries."""
    text = (NETLIST / "rcosc_comp.spice").read_text()
    units = len(re.findall(r"(?m)^XN1[A-Z]\s", text))
    cross = re.search(r"(?m)^XPCA .*\bw=(\S+)", text)
    if not units or not cross:
        raise ValueError("rcosc_comp lacks its XN1 sinks or XPCA")
    return units, float(cross.group(1))


def transconductor():
    """M1's sizes and the code-16 degeneration of rcosc_gm, as one res_high_po strip of the same width."""
    text = (NETLIST / "rcosc_gm.spice").read_text()
    m1 = re.search(r"(?m)^XM1 \S+ \S+ \S+ \S+ sky130_fd_pr__nfet_01v8_lvt ((?:\w+=\S+\s*)+)", text)
    segments = {name: re.search(rf"(?m)^{name} .*res_high_po w=(\S+) l=(\S+)", text) for name in CODE16_SEGMENTS}
    if not m1 or not all(segments.values()):
        raise ValueError("rcosc_gm lacks XM1 or a degeneration segment")
    widths = {float(match.group(1)) for match in segments.values()}
    if len(widths) != 1:
        raise ValueError("rcosc_gm's degeneration segments differ in width")
    length = sum(float(match.group(2)) for match in segments.values())
    return m1.group(1).split("$")[0].strip(), widths.pop(), length


def comparator(units, cross):
    """rcosc_comp with its first-stage sink repeated `units` times and the snap's cross-coupled pair at `cross` um."""
    text = (NETLIST / "rcosc_comp.spice").read_text()
    text = "\n".join(device(line, cross) if re.match(r"XPC[AB]\s", line) else line for line in text.splitlines())
    sinks = [line for line in text.splitlines() if re.match(r"XN1[A-Z]\s", line)]
    if not sinks:
        raise ValueError("rcosc_comp has no XN1 sink units")
    template = sinks[0]
    name = template.split()[0]
    fresh = [template.replace(name, f"XN1{chr(ord('A') + index)}", 1) for index in range(units)]
    lines = [line for line in text.splitlines() if line not in sinks]
    anchor = next(index for index, line in enumerate(lines) if line.startswith("XRF "))
    return "\n".join(lines[:anchor] + fresh + lines[anchor:]) + "\n"


def fixture(variant, vdd, body, vgate, extra=""):
    """rcosc_bias and rcosc_ramp feed i_r into cin; m1 on its degeneration sinks i_1; the comparator decides."""
    width, length = cap_geometry()
    m1, r_width, r_length = transconductor()
    return f"""
{comparator(*variant)}
{(NETLIST / "rcosc_bias.spice").read_text()}
{(NETLIST / "rcosc_ramp.spice").read_text()}
{(NETLIST / "rcosc_blank.spice").read_text()}
.include {CELLS}
vsup sup 0 {vdd}
rsup sup vdd 10
vicmp vdd vddc 0
vcharge hi 0 {vdd}
xbias vdd 0 irc irr icmp vtg rcosc_bias
xramp vdd 0 irc irr vc cinr hi 0 rcosc_ramp
vvc vc 0 {0.45 * vdd:.4f}
vmr cinr cin 0
vm1 cin drain 0
xm1 drain gate src pw sky130_fd_pr__nfet_01v8_lvt {m1}
xr src 0 0 sky130_fd_pr__res_high_po w={r_width:g} l={r_length:.2f}
bbody pw 0 v={body}
{vgate}
xcomp vddc 0 cin icmp ph rcosc_comp
xblank vdd 0 ph bph bphb rcosc_blank
cwcin cin 0 2f
cwph ph 0 2f
cwbph bph 0 11f
cwbphb bphb 0 11f
cwicmp icmp 0 4f
vcap ctop 0 dc 0 ac 1
xcint ctop 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}
{extra}"""


STATIC = """.control
set num_threads=1
op
let i_c = abs(i(vvc))
print i_c
ac lin 1 1meg 1meg
let c_int = mag(i(vcap))/(2*pi*1e6)
print c_int
dc vg 0.4 1.4 2m
let balance = v(xcomp.x) - v(cin)
meas dc vrh when balance=0 cross=1
.endc
"""


def static_deck(process, temp, vdd, variant, well):
    body = "0" if well == "vss" else "v(src)"
    text = fixture(variant, vdd, body, "vg gate 0 0.8")
    return f"comparator fixture, thresholds\n{spice.header(process, PASSIVES[process], temp, vdd)}{text}{STATIC}.end\n"


def delay_deck(process, temp, vdd, variant, vrh, vrl, slope, step="20p", switch=0.5e-9, shunt=""):
    ramp = 2 * OVERDRIVE / slope
    t1 = SETTLE
    t2 = t1 + ramp
    t3 = t2 + SETTLE
    t4 = t3 + max(2e-9, switch)
    t5 = t4 + SETTLE
    t6 = t5 + ramp
    gate = (f"vg gate 0 pwl(0 {vrh - OVERDRIVE:.5f} {t1:.4e} {vrh - OVERDRIVE:.5f} {t2:.4e} {vrh + OVERDRIVE:.5f} "
            f"{t3:.4e} {vrh + OVERDRIVE:.5f} {t4:.4e} {vrl + OVERDRIVE:.5f} {t5:.4e} {vrl + OVERDRIVE:.5f} "
            f"{t6:.4e} {vrl - OVERDRIVE:.5f})\n"
            f"vsel sel 0 pwl(0 0 {t3:.4e} 0 {t3 + switch:.4e} 1)")
    control = f""".control
set num_threads=1
option method=gear {shunt}
save v(ph) i(vm1) i(vmr) v(cin) i(vicmp)
tran {step} {t6 + 5e-9:.4e}
let excess = i(vmr) - i(vm1)
let half = {vdd / 2}
meas tran up_cross when excess=0 fall=1 from={t1:.4e} to={t3:.4e}
meas tran ph_fall when v(ph)=half fall=1 from={t1:.4e} to={t3:.4e}
meas tran down_cross when excess=0 rise=1 from={t5:.4e} to={t6 + 5e-9:.4e}
meas tran ph_rise when v(ph)=half rise=1 from={t5:.4e} to={t6 + 5e-9:.4e}
let tph_ns = (ph_fall - up_cross)*1e9
let tpl_ns = (ph_rise - down_cross)*1e9
meas tran idd avg i(vicmp) from={t1:.4e} to={t6:.4e}
let idd_ua = idd*1e6
echo "tph_ns = $&tph_ns"
echo "tpl_ns = $&tpl_ns"
echo "idd_ua = $&idd_ua"
.endc
"""
    text = fixture(variant, vdd, "v(src)*v(sel)", gate)
    return f"comparator fixture, delays\n{spice.header(process, PASSIVES[process], temp, vdd)}{text}{control}.end\n"


def label(process, temp, vdd, variant):
    units, cross = variant
    return f"{process}_{temp:g}_{vdd:g}_n{units}" + ("" if cross == CROSS[0] else f"_c{cross:g}")


def characterise(point, slope=None):
    """Thresholds, ramp slope and both delays at one (process, temp, vdd, variant), at its own slope or a given one."""
    process, temp, vdd, variant = point
    found = {}
    for well in ("vss", "vs"):
        log = spice.cached(static_deck(process, temp, vdd, variant, well), RUNS / "static" / f"{label(*point)}_{well}")
        found[well] = spice.measures(log)
    vrh, vrl = found["vss"]["vrh"], found["vs"]["vrh"]
    own = found["vss"]["i_c"] / found["vss"]["c_int"]
    slope = own if slope is None else slope
    folder = RUNS / "delay" / (label(*point) + ("" if slope == own else f"_at{slope * 1e-6:.4f}"))
    try:
        log = spice.cached(delay_deck(process, temp, vdd, variant, vrh, vrl, slope), folder)
    except spice.SpiceError as error:
        # gear can stall at 20 ps on the gate ramp's corners or the body step, with the comparator's
        # idle nodes nearly floating at ss, -40 C; a finer step, a slower body step and a 1 Tohm shunt
        # on every node get past it, and neither ramp is touched
        if "Timestep too small" not in (Path(folder) / "run.log").read_text():
            raise error
        log = spice.cached(delay_deck(process, temp, vdd, variant, vrh, vrl, slope, "10p", 5e-9, "rshunt=1e12"), folder)
    delays = spice.measures(log)
    for name in ("tph_ns", "tpl_ns", "idd_ua"):
        if name not in delays:
            raise spice.SpiceError(f"{label(*point)}: the delay run printed no {name}")
    return {"vrh": vrh, "vrl": vrl, "slope": slope, "own_slope": own, "c": found["vss"]["c_int"], "i_c": found["vss"]["i_c"],
            "t_ph": delays["tph_ns"] * 1e-9, "t_pl": delays["tpl_ns"] * 1e-9, "idd": delays["idd_ua"] * 1e-6}


def attempt(point, slope=None):
    """The figures of characterise, or the reason that its run stopped."""
    try:
        return characterise(point, slope)
    except spice.SpiceError as error:
        log = Path(str(error).split(" in ", 1)[-1].split(":", 1)[0]) / "run.log"
        stall = re.search(r"Timestep too small; time = (\S+),.*node \"([^\"]+)\"", log.read_text()) if log.exists() else None
        reason = f"timestep too small at {float(stall.group(1)) * 1e9:.1f} ns on {stall.group(2)}" if stall else str(error)
        return {"error": reason}


def run_all(points):
    with ThreadPoolExecutor(2) as pool:
        return dict(zip(points, pool.map(attempt, points)))


def period(result):
    """Ramp law with equal charge and discharge currents: the swing twice at the slope, plus both delays twice."""
    return 2 * (result["vrh"] - result["vrl"]) / result["slope"] + 2 * (result["t_ph"] + result["t_pl"])


def report():
    chosen = present()
    units_sweep = [("tt", 27, 1.8, (units, chosen[1])) for units in UNITS]
    cross_sweep = [CORNER_OF[name] + ((chosen[0], cross),) for name in CORNER_OF for cross in CROSS]
    temps = [("tt", temp, 1.8, chosen) for temp in TEMPS]
    corners = [CORNER_OF[name] + (chosen,) for name in CORNER_OF]
    supply = [("ss", -40, vdd, chosen) for vdd in (1.62, 1.98)]
    results = run_all(list(dict.fromkeys(units_sweep + cross_sweep + temps + corners + supply)))

    def rows(points):
        lines = [f"{'process':8}{'T C':>5}{'VDD':>6}{'units':>6}{'cross um':>9}{'t_pH ns':>9}{'t_pL ns':>9}{'I uA':>7}"]
        for point in points:
            result = results[point]
            units, cross = point[3]
            if "error" in result:
                lines.append(f"{point[0]:8}{point[1]:5g}{point[2]:6.2f}{units:6d}{cross:9.2f}  no figure: {result['error']}")
                continue
            lines.append(f"{point[0]:8}{point[1]:5g}{point[2]:6.2f}{units:6d}{cross:9.2f}{result['t_ph'] * 1e9:9.2f}"
                         f"{result['t_pl'] * 1e9:9.2f}{result['idd'] * 1e6:7.2f}")
        return lines

    out = [f"comparator fixture at code 16; netlist: {chosen[0]} sink units, cross-coupled pair w={chosen[1]:g} um",
           "", "first-stage sink units, tt"] + rows(units_sweep)
    out += ["", "snap cross-coupled width, each corner"] + rows(cross_sweep)
    out += ["", "temperature, tt"] + rows(temps)

    out += ["", "R1: comparator delay on the ramp law and its share of the period",
            f"{'corner':8}{'V_RH V':>8}{'V_RL V':>8}{'slope mV/ns':>12}{'t_pH ns':>9}{'t_pL ns':>9}"
            f"{'T ns':>8}{'share %':>9}"]
    for name, point in zip(CORNER_OF, corners):
        result = results[point]
        if "error" in result:
            out.append(f"{name:8}  no figure: {result['error']}")
            continue
        total = period(result)
        share = 2 * (result["t_ph"] + result["t_pl"]) / total
        flag = "" if share <= DELAY_SHARE_MAX else "  over the 12% budget"
        out.append(f"{name:8}{result['vrh']:8.4f}{result['vrl']:8.4f}{result['slope'] * 1e-6:12.4f}"
                   f"{result['t_ph'] * 1e9:9.2f}{result['t_pl'] * 1e9:9.2f}{total * 1e9:8.1f}{100 * share:9.2f}{flag}")

    low, high = (results[point] for point in supply)
    out += ["", "R2: delay change from 1.62 to 1.98 V at ss, -40 C"]
    if "error" in low:
        out.append(f"no figure at 1.62 V: {low['error']}")
        return "\n".join(out), False
    same = attempt(supply[1], slope=low["slope"])
    out += [f"VC slope {low['own_slope'] * 1e-6:.4f} mV/ns, V_RH {low['vrh']:.4f} V, V_RL {low['vrl']:.4f} V at 1.62 V",
            f"{'supply and ramp':28}{'t_pH ns':>9}{'t_pL ns':>9}{'change ns':>11}{'share %':>9}",
            f"{'1.62 V, own slope':28}{low['t_ph'] * 1e9:9.3f}{low['t_pl'] * 1e9:9.3f}"]
    for name, other in (("1.98 V, own slope", high), ("1.98 V, slope of 1.62 V", same)):
        if "error" in other:
            out.append(f"{name:28}  no figure: {other['error']}")
            continue
        change = (other["t_ph"] - low["t_ph"]) + (other["t_pl"] - low["t_pl"])
        share = 2 * abs(change) / period(low)
        out.append(f"{name:28}{other['t_ph'] * 1e9:9.3f}{other['t_pl'] * 1e9:9.3f}{change * 1e9:+11.3f}"
                   f"{100 * share:9.3f}" + ("" if share <= SUPPLY_SHARE_MAX else "  over 0.2%"))
    complete = not any("error" in result for result in list(results.values()) + [same])
    return "\n".join(out), complete


if __name__ == "__main__":
    text, complete = report()
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "tables.txt").write_text(text + "\n")
    print(text)
    sys.exit(0 if complete else 1)
