"""Each block's shortest bench at the crossings of the ranges that no sign-off corner reaches.

    python3 -m sizing.crossings [--workers 2]
"""
import argparse
import os
import subprocess
import sys

from sizing import blank, deck, spice

# block, bench deck, post command
BENCHES = (
    ("rcosc_bias", "benches/bias.sp", None),
    ("rcosc_reg", "benches/reg.sp", None),
    ("rcosc_ramp", "benches/blocks/currents.sp", None),
    ("rcosc_comp", "benches/blocks/comp_delay.sp", None),
    ("rcosc", "benches/osc.sp", "python3 -m thistle.post osc"),
)


def run_bench(job):
    block, path, post, corner = job
    folder = spice.BUILD / "crossings" / corner / block
    try:
        log = spice.run(deck.build(spice.ROOT / path, corner), folder, timeout=1800)
    except spice.SpiceError as error:
        return job, {}, f"ngspice failed: {error}"
    figures = spice.measures(log)
    if post:
        vdd = spice.CROSSINGS[corner][2]
        environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
        done = subprocess.run(post, shell=True, cwd=spice.ROOT, env=environment, capture_output=True, text=True)
        if done.returncode != 0:
            return job, figures, f"post failed: {done.stderr.strip()[-200:]}"
        figures |= spice.measures(done.stdout)
    return job, figures, "" if figures else "printed no figure"


def run_blank(corner):
    process, passives, _, temp = spice.CROSSINGS[corner]
    width, length = blank.current_size()
    rows = {}
    for vdd in (1.38, 1.46):
        folder = spice.BUILD / "crossings" / corner / f"rcosc_blank_{vdd}"
        text = blank.deck(process, temp, vdd, length, width, passives)
        rows |= {f"{name}_{vdd}": value for name, value in spice.measures(spice.run(text, folder)).items()}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    jobs = [(block, path, post, corner) for corner in spice.CROSSINGS for block, path, post in BENCHES
            if (spice.ROOT / path).exists()]
    missing = [path for _, path, _ in BENCHES if not (spice.ROOT / path).exists()]
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(args.workers) as pool:
        results = list(pool.map(run_bench, jobs))
    status = 0
    for corner, (process, passives, vdd, temp) in spice.CROSSINGS.items():
        print(f"== {corner}: {process} devices, {passives} R and C, {vdd} V, {temp} C")
        for (block, path, _, where), figures, problem in results:
            if where != corner:
                continue
            shown = "  ".join(f"{name} = {value:.5g}" for name, value in figures.items())
            print(f"{block:12} {path:30} {shown}{'  FAILED: ' + problem if problem else ''}")
            status |= bool(problem)
        print(f"{'rcosc_blank':12} {'sizing.blank deck':30} "
              + "  ".join(f"{name} = {value:.4g}" for name, value in run_blank(corner).items()))
    for path in missing:
        print(f"not run: {path} does not exist")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
