#!/usr/bin/env python3
"""gm/ID sizing of the front end's analog path."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.snr import band_power  # noqa: E402
TABLES = ROOT / "build" / "gmid"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"

LENGTHS = ["0.5u", "1u", "2u", "4u", "8u"]
SWEEP_WIDTH = 10e-6
DRAIN_VOLTS = 0.8
FIELDS = ["vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "ft_hz", "sid_per_id"]

# First-cut sizing targets: block, role, device, L, gm/ID, ID
PATH_TARGETS = [
    ("fe_core", "follower input", "pmos", "1u", 21, 30e-6),
    ("fe_core", "follower current source", "pmos", "4u", 10, 30e-6),
    ("pga", "bias unit", "pmos", "4u", 8, 2e-6),
    ("pga", "input pair", "pmos", "1u", 23, 20e-6),
    ("pga", "folding sink", "nmos", "8u", 8, 17e-6),
    ("pga", "NMOS cascode", "nmos", "1u", 19, 3e-6),
    ("pga", "top source", "pmos", "4u", 8, 3e-6),
    ("pga", "PMOS cascode", "pmos", "1u", 15, 3e-6),
    ("pga", "CMFB pair", "pmos", "4u", 5, 1e-6),
]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Corners of the noise sweep: MOS section and temperature
NOISE_CORNERS = {"typical": ("mos_tt", 27), "slow_cold": ("mos_ss", 0), "fast_hot": ("mos_ff", 70)}


def length_metres(text):
    return float(text.rstrip("u")) * 1e-6


def amps(text):
    """Read a current such as 10u or 1e-5."""
    if text and text[-1] in SUFFIXES:
        return float(text[:-1]) * SUFFIXES[text[-1]]
    return float(text)


def sweep_deck(device, length):
    sign = 1 if device == "nmos" else -1
    name = f"n.xm1.nsg13_hv_{device}"
    vectors = " ".join(f"@{name}[{p}]" for p in ("ids", "gm", "gds", "cgg", "sid"))
    return f"""gm/ID sweep {device} {length}
.lib {MODELS}/cornerMOShv.lib mos_tt
.temp 27
Vd d 0 {sign * DRAIN_VOLTS}
Vg g 0 0
XM1 d g 0 0 sg13_hv_{device} w={SWEEP_WIDTH} l={length}
.control
save {vectors}
dc vg 0 {sign * 1.8} {sign * 0.01}
wrdata table.txt {vectors}
.endc
.end
"""


def run_ngspice(deck, table, what):
    """Run one deck in a folder of its own and return ngspice's output and the table it wrote."""
    with tempfile.TemporaryDirectory() as work:
        Path(work, "deck.sp").write_text(deck)
        init = Path(SPICEINIT).read_text() + "\nset num_threads=1\n"
        Path(work, ".spiceinit").write_text(init)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=300)
        path = Path(work, table)
        if result.returncode != 0 or not path.exists() or "Transient op" in result.stdout:
            sys.exit(f"gmid: ngspice failed for {what}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return result.stdout, np.loadtxt(path)


def run_sweep(device, length):
    _, data = run_ngspice(sweep_deck(device, length), "table.txt", f"{device} {length}")

    # Keep columns: sweep value, then ids gm gds cgg sid
    vgs = np.abs(data[:, 0])
    ids, gm, gds, cgg, sid = (np.abs(data[:, k]) for k in (1, 3, 5, 7, 9))
    keep = ids > 1e-12
    rows = np.column_stack([
        vgs, ids / SWEEP_WIDTH, gm / ids, gm / np.maximum(gds, 1e-30), cgg / SWEEP_WIDTH,
        gm / (2 * np.pi * np.maximum(cgg, 1e-30)), sid / ids,
    ])[keep]
    return rows


def table_path(device, length):
    return TABLES / f"{device}_{length}.csv"


def command_sweep(_args):
    TABLES.mkdir(parents=True, exist_ok=True)
    for device in ("nmos", "pmos"):
        for length in LENGTHS:
            print(f"sweeping sg13_hv_{device} L={length}", file=sys.stderr)
            rows = run_sweep(device, length)
            with open(table_path(device, length), "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(FIELDS)
                writer.writerows(rows.tolist())


def load(device, length):
    path = table_path(device, length)
    if not path.exists():
        sys.exit(f"gmid: no table {path}; run 'python3 scripts/gmid.py sweep' first")
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    return {name: data[:, k] for k, name in enumerate(FIELDS)}


def at_gmid(device, length, gmid):
    """Interpolate every column of the table at one gm/ID."""
    table = load(device, length)

    # Use the branch above threshold down to weak inversion, where gm/ID falls monotonically
    peak = int(np.argmax(table["gm_id"]))
    branch = {name: column[peak:] for name, column in table.items()}
    if not branch["gm_id"].min() <= gmid <= branch["gm_id"].max():
        sys.exit(f"gmid: gm/ID {gmid} is outside {branch['gm_id'].min():.1f} to "
                 f"{branch['gm_id'].max():.1f} for {device} L={length}")
    order = np.argsort(branch["gm_id"])
    return {name: float(np.interp(gmid, branch["gm_id"][order], column[order]))
            for name, column in branch.items()}


def size(device, length, gmid, current):
    point = at_gmid(device, length, gmid)
    width = current / point["id_per_w"]
    return width, point


def command_width(args):
    width, point = size(args.device, args.length, args.gmid, args.current)
    print(f"w = {width * 1e6:.2f}u")
    print(f"vgs = {point['vgs']:.3f}")
    print(f"gm_gds = {point['gm_gds']:.0f}")
    print(f"ft_mhz = {point['ft_hz'] / 1e6:.1f}")


def command_path(_args):
    print(f"{'block':8} {'role':26} {'dev':5} {'L':5} {'gm/ID':>5} {'ID uA':>6} {'W um':>8} "
          f"{'|VGS|':>6} {'gm/gds':>7} {'nV/rtHz':>8}")
    for block, role, device, length, gmid, current in PATH_TARGETS:
        width, point = size(device, length, gmid, current)
        gm = gmid * current

        # Refer the thermal drain noise to the gate
        thermal = np.sqrt(point["sid_per_id"] * current) / gm
        print(f"{block:8} {role:26} {device:5} {length:5} {gmid:5.0f} {current * 1e6:6.1f} "
              f"{width * 1e6:8.2f} {point['vgs']:6.3f} {point['gm_gds']:7.0f} "
              f"{thermal * 1e9:8.2f}")


def follower_deck(corner, width, length, fingers, current, supply):
    section, temp = NOISE_CORNERS[corner]
    name = "n.xm1.nsg13_hv_pmos"
    return f"""Follower noise {width} {length}
.lib {MODELS}/cornerMOShv.lib {section}
.temp {temp}
Vdd dd 0 {supply}
Vg g 0 dc 1.0 ac 1
Ibias dd s {current}
XM1 0 g s s sg13_hv_pmos w={width} l={length} ng={fingers}
.control
op
let vsg = v(s) - v(g)
let cgg = @{name}[cgg]
let gm = @{name}[gm]
echo "vsg = $&vsg"
echo "cgg = $&cgg"
echo "gm = $&gm"
noise v(s) vg dec 40 10 100k
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def run_follower(corner, width, length, fingers, current, supply):
    """Bias one PMOS follower, bulk on its source, and return its figures and input noise."""
    deck = follower_deck(corner, width, length, fingers, current, supply)
    output, data = run_ngspice(deck, "noise.txt", f"{width} {length}")
    figures = {}
    for line in output.splitlines():
        key, separator, value = line.partition(" = ")
        if separator and key in ("vsg", "cgg", "gm"):
            figures[key] = float(value)
    return figures, data[:, 0], data[:, 1]


def command_noise(args):
    widths = args.widths.split(",")
    lengths = args.lengths.split(",")
    print(f"corner {args.corner}, {args.current * 1e6:g} uA, boost factor (C_fixed + Cgg)/C_signal "
          f"with C_fixed {args.fixed_cap * 1e12:g} pF and C_signal {args.signal_cap * 1e12:g} pF")
    print(f"{'W':>7} {'L':>6} {'VSG':>6} {'gm/ID':>6} {'Cgg pF':>7} {'input uV':>9} {'factor':>7} "
          f"{'at V_M uV':>10}")
    for length in lengths:
        for width in widths:
            fingers = max(1, round(float(width.rstrip("u")) / args.finger_width))
            print(f"sweeping W={width} L={length} ng={fingers}", file=sys.stderr)
            figures, freq, density = run_follower(args.corner, width, length, fingers, args.current,
                                                  args.supply)

            # Refer the A-weighted input noise to V_M through the bootstrap factor
            input_rms = np.sqrt(band_power(freq, density**2))
            factor = (args.fixed_cap + figures["cgg"]) / args.signal_cap
            print(f"{width:>7} {length:>6} {figures['vsg']:6.3f} {figures['gm'] / args.current:6.1f} "
                  f"{figures['cgg'] * 1e12:7.2f} {input_rms * 1e6:9.3f} {factor:7.2f} "
                  f"{input_rms * factor * 1e6:10.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep", help="sweep sg13_hv devices at typical into build/gmid")
    width = commands.add_parser("width", help="width for a device, L, gm/ID and current")
    width.add_argument("--device", choices=["nmos", "pmos"], required=True)
    width.add_argument("--length", choices=LENGTHS, required=True)
    width.add_argument("--gmid", type=float, required=True)
    width.add_argument("--current", type=amps, required=True)
    commands.add_parser("path", help="first-cut sizes of the path")
    noise = commands.add_parser("noise", help="A-weighted noise of a bootstrapped hv PMOS follower against W and L")
    noise.add_argument("--corner", choices=sorted(NOISE_CORNERS), default="fast_hot")
    noise.add_argument("--current", type=amps, default=60e-6)
    noise.add_argument("--widths", default="500u,1000u,1500u,2000u,3000u,4000u")
    noise.add_argument("--lengths", default="0.5u,0.75u,1u,2u,4u")
    noise.add_argument("--finger-width", type=float, default=40, help="finger width in um")
    noise.add_argument("--supply", type=float, default=3.6)
    noise.add_argument("--fixed-cap", type=amps, default=5.5e-12,
                       help="C_M + Cp,in + C0 + Cp2 without the follower's gate (5.5p)")
    noise.add_argument("--signal-cap", type=amps, default=1e-12, help="C_M (1p)")
    args = parser.parse_args()
    {"sweep": command_sweep, "width": command_width, "path": command_path,
     "noise": command_noise}[args.command](args)


if __name__ == "__main__":
    main()
