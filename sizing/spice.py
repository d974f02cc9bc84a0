"""Hand runs of ngspice with the kit's fast model set, one folder and one thread a run."""
import hashlib
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import re

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
NAMED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
PARAM = {"nom": "nom", "high": "high", "low": "low"}

# process corner and passives of each named corner, as in signoff/rcosc.limits.toml
CORNERS = {
    "tt": ("tt", "nom", 1.8, 27),
    "ss_cold": ("ss", "high", 1.62, -40),
    "ff_hot": ("ff", "low", 1.98, 85),
}

# crossings of the ranges that no sign-off corner reaches, run once outside CI
CROSSINGS = {
    "ss_cold_high_vdd": ("ss", "high", 1.98, -40),
    "ff_hot_low_vdd": ("ff", "low", 1.62, 85),
    "ss_low_rc": ("ss", "low", 1.62, -40),
    "ff_high_rc": ("ff", "high", 1.98, 85),
}


def header(process="tt", passives="nom", temp=27, vdd=1.8, seed=None):
    """Model lines as signoff writes them, so hand runs and sign-off use the same models."""
    mismatch = 1 if seed is not None else 0
    lines = [
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{PARAM[passives]}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{PARAM[passives]}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{RESCAP[passives]}.spice",
        f".include {COMBINED}/rescap/{RESCAP[passives]}__lin.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


class SpiceError(RuntimeError):
    pass


def run(deck, folder, timeout=600):
    """Run one deck in its own folder; return the log text. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "timestep too small" in line]
    if done.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed in {folder}: {bad[:3] or done.returncode}")
    return log


def run_many(jobs, workers=None):
    """Run (deck, folder) pairs side by side, one ngspice thread each."""
    workers = workers or max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_columns(path, names):
    """Read a wrdata file; ngspice writes an x column before each vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SpiceError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    out = {"x": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out


def measures(log):
    """Values printed as 'name = number' at the start of a log line (ngspice meas lines too)."""
    found = {}
    for line in log.splitlines():
        match = NAMED.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def printed(log):
    """Every value printed as 'name = number' in a log, device parameters included, in the order printed."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and value.split():
            try:
                found.setdefault(name.strip().lower(), []).append(float(value.split()[0].rstrip(",")))
            except ValueError:
                pass
    return found


def cached(deck, folder, timeout=3600):
    """Run a deck unless the same deck already ran cleanly in this folder; return the log."""
    folder = Path(folder)
    stamp = folder / "done"
    digest = hashlib.sha1(deck.encode()).hexdigest()
    if stamp.exists() and stamp.read_text() == digest and (folder / "run.log").exists():
        return (folder / "run.log").read_text()
    if stamp.exists():
        stamp.unlink()
    log = run(deck, folder, timeout=timeout)
    stamp.write_text(digest)
    return log
