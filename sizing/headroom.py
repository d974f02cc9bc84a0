"""Headroom of M1, the I_C source and the I_D sink in the running loop, at the cases that bind.

    python3 -m sizing.headroom [--workers 4]

Each case runs the whole circuit from the preset state and reads, over the last whole periods, the
smallest margin V_DS - V_DSAT of M1, of the I_C cascode and its unit while they carry I_C into VC, and of
the I_D cascode while it carries I_D, with the levels of CIN, V_S, VC and VDDR.
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sizing import spice
from thistle import measure, trim

# process, passives, temperature, supply, code
CASES = (
    ("tt", "nom", 27, 1.8, 16),
    ("ss", "high", -40, 1.62, 0),
    ("ss", "high", -40, 1.62, 31),
    ("ff", "low", 85, 1.62, 0),
    ("ff", "low", 85, 1.62, 7),
    ("ff", "low", 85, 1.98, 0),
    ("ff", "low", 85, 1.98, 31),
)
M1 = "@m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8_lvt"
IC_CASCODE = "@m.xdut.xramp.xpkc.msky130_fd_pr__pfet_01v8_lvt"
IC_UNIT = "@m.xdut.xramp.xpa3b.msky130_fd_pr__pfet_01v8_lvt"
ID_CASCODE = "@m.xdut.xramp.xnkv.msky130_fd_pr__nfet_01v8_lvt"
DEVICES = {"m1": M1, "ic_cascode": IC_CASCODE, "ic_unit": IC_UNIT, "id_cascode": ID_CASCODE}
NODES = ("clk", "xdut.cin", "xdut.xgm.vs", "xdut.vc", "xdut.vddr", "xdut.ph")
STOP = 2.5e-6


def deck(process, passives, temp, vdd, code):
    leaves = "".join((spice.ROOT / "netlist" / f"{name}.spice").read_text()
                     for name in ("rcosc_bias", "rcosc_reg", "rcosc_gm", "rcosc_comp", "rcosc_blank", "rcosc_ramp",
                                  "rcosc_buf"))
    saves = [f"v({node})" for node in NODES]
    for path in DEVICES.values():
        saves += [f"{path}[vds]", f"{path}[vdsat]"]
    body = [f"headroom {process} {temp} C {vdd} V code {code}", spice.header(process, passives, temp, vdd), leaves,
            f".include {trim.CELLS}", (spice.ROOT / "netlist" / "rcosc.spice").read_text()]
    body += trim.fixture(code, temp, vdd)
    body += [".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(saves),
             f"tran 0.1n {STOP}", "wrdata wave.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(body) + "\n", saves


def run(case):
    process, passives, temp, vdd, code = case
    text, saves = deck(*case)
    folder = spice.BUILD / "headroom" / f"{process}_{temp}_{vdd}_c{code}"
    spice.run(text, folder)
    names = [save.replace("@", "").replace("[", "_").replace("]", "").replace("v(", "").replace(")", "")
             for save in saves]
    wave = measure.read_wrdata(folder / "wave.dat", names)
    time = wave["time"]
    _, rises = measure.periods(time, wave["clk"], vdd / 2, 3)
    inside = (time > rises[0]) & (time < rises[-1])

    def margin(key, where=None):
        path = DEVICES[key].replace("@", "")
        values = np.abs(wave[f"{path}_vds"]) - np.abs(wave[f"{path}_vdsat"])
        mask = inside if where is None else inside & where
        return float(values[mask].min())

    vddr = wave["xdut.vddr"][inside]
    charging = wave["xdut.ph"] > vddr.mean() / 2
    return case, {
        "vddr": float(vddr.mean()), "cin_min": float(wave["xdut.cin"][inside].min()),
        "cin_median": float(np.median(wave["xdut.cin"][inside])), "vs_max": float(wave["xdut.xgm.vs"][inside].max()),
        "vc_max": float(wave["xdut.vc"][inside].max()), "vc_min": float(wave["xdut.vc"][inside].min()),
        "m1": margin("m1"), "ic_cascode": margin("ic_cascode", charging), "ic_unit": margin("ic_unit", charging),
        "id_cascode": margin("id_cascode", ~charging),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(run, CASES))
    print("headroom in the running loop, smallest V_DS - V_DSAT over whole periods (V); levels in V")
    print(f"{'case':24}{'vddr':>7}{'cin med':>8}{'cin min':>8}{'vs max':>7}{'vc min':>7}{'vc max':>7}"
          f"{'m1':>8}{'ic casc':>8}{'ic unit':>8}{'id casc':>8}")
    for (process, _, temp, vdd, code), found in results:
        print(f"{process} {temp:4d} C {vdd:.2f} V c{code:<3d}   {found['vddr']:7.3f}{found['cin_median']:8.3f}"
              f"{found['cin_min']:8.3f}{found['vs_max']:7.3f}{found['vc_min']:7.3f}{found['vc_max']:7.3f}"
              f"{found['m1']:8.3f}{found['ic_cascode']:8.3f}{found['ic_unit']:8.3f}{found['id_cascode']:8.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
