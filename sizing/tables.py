"""gm/ID, V_GS, gds and junction tables of the kit devices, generated with ngspice and cached in build/tables."""
import json

import numpy as np

from sizing import spice

TEMPS = (-40, -10, 27, 55, 85)
PROCESSES = ("tt", "ss", "ff")
LENGTHS = {
    "nfet_01v8_lvt": (0.5, 1.0, 2.0, 4.0),
    "nfet_01v8": (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8": (0.15, 0.5, 1.0, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0, 2.0, 4.0),
}
WIDTH = 10.0
VDS = 0.9
TABLES = spice.BUILD / "tables"


def _deck(device, process, temp):
    polarity = -1 if device.startswith("pfet") else 1
    lines = [f"{device} table", spice.header(process, "nom", temp, 1.8)]
    saves, names = [], []
    for index, length in enumerate(LENGTHS[device]):
        ad = 0.29 * WIDTH
        lines.append(f"Vd{index} d{index} 0 {polarity * VDS}")
        lines.append(f"XM{index} d{index} g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={ad:.3f} as={ad:.3f} pd={2 * WIDTH + 0.58:.2f} ps={2 * WIDTH + 0.58:.2f}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        for quantity in ("id", "gm", "gds", "cgg", "vth"):
            saves.append(f"{inner}[{quantity}]")
            names.append(f"{quantity}{index}")
    lines.append(f"Vg g 0 {polarity * 0.5}")
    sweep = "-1.8 0 0.01" if polarity < 0 else "0 1.8 0.01"
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(saves), f"dc Vg {sweep}",
              "wrdata table.dat " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def generate(device, process, temp):
    folder = TABLES / f"{device}_{process}_{temp}"
    deck, names = _deck(device, process, temp)
    spice.run(deck, folder)
    data = np.loadtxt(folder / "table.dat", ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise spice.SpiceError(f"{folder}: unexpected table width {data.shape[1]}")
    vgs = np.abs(data[:, 0])
    result = {}
    for index, length in enumerate(LENGTHS[device]):
        column = {name[:-len(str(index))]: np.abs(data[:, 1 + names.index(name)])
                  for name in names if name.endswith(str(index)) and name[:-len(str(index))].isalpha()}
        current = np.maximum(column["id"], 1e-15)
        result[str(length)] = {
            "vgs": vgs.tolist(),
            "id_w": (current / WIDTH).tolist(),
            "gm_id": (column["gm"] / current).tolist(),
            "gds_id": (column["gds"] / current).tolist(),
            "cgg_w": (column["cgg"] / WIDTH).tolist(),
            "vth": column["vth"].tolist(),
        }
    (folder / "table.json").write_text(json.dumps(result))
    return result


def build_all():
    jobs = [(device, process, temp) for device in LENGTHS for process in PROCESSES for temp in TEMPS]
    decks = []
    for device, process, temp in jobs:
        if not (TABLES / f"{device}_{process}_{temp}" / "table.json").exists():
            decks.append((device, process, temp))
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(8) as pool:
        list(pool.map(lambda job: generate(*job), decks))


def device_table(device, length, process="tt", temp=27):
    """Arrays over a V_GS sweep at |V_DS| = 0.9 V, V_SB = 0, W = 10 um (magnitudes for the pfet)."""
    path = TABLES / f"{device}_{process}_{temp}" / "table.json"
    data = json.loads(path.read_text()) if path.exists() else generate(device, process, temp)
    if str(float(length)) not in data:
        raise KeyError(f"{device} has no table at L = {length} um")
    return {key: np.array(value) for key, value in data[str(float(length))].items()}


def lookup(table, key, value, want):
    """Interpolate column `want` where column `key` equals value, on the monotonic part of `key`."""
    x, y = table[key], table[want]
    if key == "gm_id":
        keep = table["vgs"] > table["vgs"][np.argmax(x)]
        x, y = x[keep], y[keep]
    order = np.argsort(x)
    if not x[order][0] <= value <= x[order][-1]:
        raise ValueError(f"{key} = {value} lies outside the table")
    return float(np.interp(value, x[order], y[order]))


if __name__ == "__main__":
    build_all()
    for device, lengths in LENGTHS.items():
        for length in lengths:
            table = device_table(device, length)
            print(f"{device} L={length}: id/W at gm/ID=10 {lookup(table, 'gm_id', 10, 'id_w') * 1e6:.3f} uA/um, "
                  f"vgs {lookup(table, 'gm_id', 10, 'vgs'):.3f} V")
