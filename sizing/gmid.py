#!/usr/bin/env python3
# ==============================================================================
#  gmid.py   gm/ID tables of sg13_lv MOS from ngspice
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

# ==============================================================================
#  Kit, corners and sweep
# ==============================================================================

# An unset PDK_ROOT leaves MODELS empty, and the command then stops with a message
# rather than look for the kit in the working folder.
KIT_ROOT = os.environ.get("PDK_ROOT", "").strip()
MODELS = Path(KIT_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" if KIT_ROOT else None

# name: (MOS lib, temperature C, supply V)
CORNERS = {
    "tt":      ("mos_tt", 27.0,  1.20),
    "ss_cold": ("mos_ss", -20.0, 1.08),
    "ss_hot":  ("mos_ss", 70.0,  1.08),
    "ff_cold": ("mos_ff", -20.0, 1.32),
    "ff_hot":  ("mos_ff", 70.0,  1.08),
}
DEVICES = ("nmos", "pmos")

WIDTH_UM   = 10.0
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 5.0, 10.0)
VGS_STEP   = 0.01
VGS_POINTS = 121
VDS_VALUES = (0.1, 0.3)

NOISE_LOW_HZ  = 1e3
NOISE_HIGH_HZ = 1e5

BOLTZMANN = 1.380649e-23
PROCESSES = 2
TIMEOUT_S = 600

COLUMNS = (
    "l_um", "w_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz", "cgg_per_w",
    "gamma", "vn_white", "vn_100k", "vn_flicker_1k_area",
)
OPERATING_POINT = ("ids", "gm", "gds", "cgg", "sid")


class SizingError(RuntimeError):
    pass


def vgs_grid():
    return np.round(np.arange(VGS_POINTS) * VGS_STEP, 6)


def instance(device, index):
    return f"@n.xm{index + 1}.nsg13_lv_{device}"


# ==============================================================================
#  Deck
# ==============================================================================

def build_deck(device, corner, dc_files):
    library, temperature, supply = CORNERS[corner]
    lines = [
        f"gm/ID sweep sg13_lv_{device} {corner}",
        f".lib {MODELS}/models/cornerMOSlv.lib {library}",
        ".option sparse",
        f".temp {temperature:g}",
        "",
        f"vdd vdd 0 {supply:g}",
    ]

    # PMOS sources are referred to VDD so that both sweeps use positive values
    if device == "nmos":
        lines += ["vg g 0 dc 0 ac 1", f"vd d 0 dc {VDS_VALUES[-1]:g}"]
        rail = "0"
    else:
        lines += ["vg vdd g dc 0 ac 1", f"vd vdd d dc {VDS_VALUES[-1]:g}"]
        rail = "vdd"

    # Each drain has its own ammeter, so one CCVS carries only that device's noise current
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines += [
            f"vm{index} d d{index} 0",
            f"XM{index} d{index} g {rail} {rail} sg13_lv_{device} "
            f"w={WIDTH_UM:g}u l={length:g}u ng=1",
            f"h{index} out{index} 0 vm{index} 1",
        ]

    saves = " ".join(
        f"{instance(device, index)}[{name}]"
        for index in range(len(LENGTHS_UM))
        for name in OPERATING_POINT
    )
    stop = (VGS_POINTS - 1) * VGS_STEP
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"save {saves}",
    ]

    # DC sweeps
    for vds, path in zip(VDS_VALUES, dc_files):
        lines += [
            f"alter vd dc = {vds:g}",
            f"dc vg 0 {stop:g} {VGS_STEP:g}",
            f"wrdata {path} {saves}",
            "destroy all",
        ]

    # Noise points, with the DC save list dropped because it would hide the noise vectors
    lines.append("delete all")
    decades = round(math.log10(NOISE_HIGH_HZ / NOISE_LOW_HZ))
    points = " ".join(f"{value:g}" for value in vgs_grid())
    lines += [f"foreach vds {' '.join(f'{v:g}' for v in VDS_VALUES)}",
              "  alter vd dc = $vds",
              f"  foreach vgs {points}",
              "    alter vg dc = $vgs"]
    for index in range(1, len(LENGTHS_UM) + 1):
        lines += [
            f"    noise v(out{index}) vg dec 1 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
            "    setplot noise1",
            "    let low = inoise_spectrum[0]",
            f"    let high = inoise_spectrum[{decades}]",
            f'    echo "NOISE $vds $vgs {index} $&low $&high"',
            "    destroy all",
        ]
    lines += ["  end", "end", ".endc", ".end", ""]
    return "\n".join(lines)


# ==============================================================================
#  Parsing
# ==============================================================================

def parse_dc(text, device):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 2:
        raise SizingError("DC output holds no data")
    header = rows[0]
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise SizingError(f"unparsed DC line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SizingError("DC output has ragged rows")
    if not np.all(np.isfinite(data)):
        raise SizingError("DC output holds NaN or infinite values")

    sweep = np.round(data[:, 0], 6)
    if sweep.shape != vgs_grid().shape or not np.allclose(sweep, vgs_grid(), atol=1e-6):
        raise SizingError(f"DC sweep has {len(sweep)} points, expected {VGS_POINTS}")

    columns = {name.lower(): data[:, position] for position, name in enumerate(header)}
    result = []
    for index in range(len(LENGTHS_UM)):
        quantities = {}
        for name in OPERATING_POINT:
            key = f"{instance(device, index)}[{name}]"
            if key not in columns:
                raise SizingError(f"DC output lacks {key}")
            quantities[name] = columns[key]
        result.append(quantities)
    return result


def parse_noise(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("NOISE"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6:
                raise ValueError
            vds, vgs = round(float(fields[1]), 6), round(float(fields[2]), 6)
            index = int(fields[3]) - 1
            low, high = float(fields[4]), float(fields[5])
        except ValueError:
            raise SizingError(f"unparsed noise line: {line!r}") from None
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= 0:
            raise SizingError(f"invalid noise value: {line!r}")
        found[(vds, vgs, index)] = (low, high)

    expected = [
        (round(vds, 6), round(float(vgs), 6), index)
        for vds in VDS_VALUES for vgs in vgs_grid() for index in range(len(LENGTHS_UM))
    ]
    missing = [key for key in expected if key not in found]
    if missing:
        raise SizingError(f"{len(missing)} noise points missing, first {missing[0]}")
    return found


def check_log(text):
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "aborted" in lowered or "fatal" in lowered:
            raise SizingError(f"ngspice reported: {line.strip()}")


# ==============================================================================
#  Table
# ==============================================================================

def assemble(device, corner, dc_by_vds, noise):
    temperature = CORNERS[corner][1] + 273.15
    grid = vgs_grid()
    blocks = []

    for vds, dc in zip(VDS_VALUES, dc_by_vds):
        for index, length in enumerate(LENGTHS_UM):
            point = dc[index]
            current = np.abs(point["ids"])
            gm = np.abs(point["gm"])
            gds = np.abs(point["gds"])
            cgg = np.abs(point["cgg"])
            sid = np.abs(point["sid"])
            if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
                raise SizingError(f"{device} {corner} L={length:g} zero current or gm")

            keys = [(round(vds, 6), round(float(vgs), 6), index) for vgs in grid]
            total_low = np.array([noise[key][0] for key in keys])
            total_high = np.array([noise[key][1] for key in keys])

            # The white part is removed from the 1 kHz total to leave the flicker density
            white = np.sqrt(sid) / gm
            flicker = np.sqrt(np.clip(total_low**2 - white**2, 0.0, None))

            blocks.append(np.column_stack([
                np.full_like(grid, length),
                np.full_like(grid, WIDTH_UM),
                grid,
                np.full_like(grid, vds),
                current / WIDTH_UM,
                gm / current,
                gm / gds,
                gm / (2 * math.pi * cgg),
                cgg / WIDTH_UM,
                sid / (4 * BOLTZMANN * temperature * gm),
                white,
                total_high,
                flicker * math.sqrt(WIDTH_UM * length),
            ]))
    return np.vstack(blocks)


def write_table(path, table):
    path = Path(path)
    temporary = path.with_suffix(".tmp")
    with open(temporary, "w") as handle:
        handle.write(",".join(COLUMNS) + "\n")
        for row in table:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")
    os.replace(temporary, path)


# ==============================================================================
#  Run
# ==============================================================================

def simulate(device, corner, run_root):
    folder = Path(run_root) / f"{device}_{corner}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"osdi '{MODELS}/osdi/psp103.osdi'\nosdi '{MODELS}/osdi/r3_cmc.osdi'\n")

    dc_files = [f"dc_vds{round(vds * 1000)}mV.txt" for vds in VDS_VALUES]
    (folder / "deck.sp").write_text(build_deck(device, corner, dc_files))

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        process = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
            text=True, timeout=TIMEOUT_S, env=environment,
        )
    except subprocess.TimeoutExpired:
        raise SizingError(f"{device} {corner}: ngspice timed out after {TIMEOUT_S} s") from None
    log = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(log)
    if process.returncode != 0:
        raise SizingError(f"{device} {corner}: ngspice exit code {process.returncode}, see {folder}/ngspice.log")

    try:
        check_log(log)
        dc_by_vds = []
        for name in dc_files:
            if not (folder / name).is_file():
                raise SizingError(f"missing {name}")
            dc_by_vds.append(parse_dc((folder / name).read_text(), device))
        noise = parse_noise(log)
        return assemble(device, corner, dc_by_vds, noise)
    except SizingError as error:
        raise SizingError(f"{device} {corner}: {error} (see {folder})") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of sg13_lv MOS")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "build" / "gmid"))
    options = parser.parse_args(arguments)

    corners = [name.strip() for name in options.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        parser.error(f"unknown corner {unknown}, choose from {','.join(CORNERS)}")
    if shutil.which("ngspice") is None:
        print("gmid: ngspice not found on PATH", file=sys.stderr)
        return 2
    if MODELS is None:
        print("gmid: PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2", file=sys.stderr)
        return 2
    if not (MODELS / "models" / "cornerMOSlv.lib").is_file():
        print(f"gmid: kit models not found under {MODELS}", file=sys.stderr)
        return 2

    out = Path(options.out)
    run_root = out / "run"
    run_root.mkdir(parents=True, exist_ok=True)

    # Tables are written only after every run has parsed, so a failure leaves no partial set
    start = time.monotonic()
    jobs = [(device, corner) for corner in corners for device in DEVICES]
    tables, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {pool.submit(simulate, device, corner, run_root): (device, corner) for device, corner in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                tables[futures[future]] = future.result()
            except SizingError as error:
                failures.append(str(error))

    if failures:
        for message in failures:
            print(f"gmid: {message}", file=sys.stderr)
        print("gmid: no table written", file=sys.stderr)
        return 1

    for device, corner in jobs:
        path = out / f"{device}_{corner}.csv"
        write_table(path, tables[(device, corner)])
        print(f"gmid: wrote {path}")
    print(f"gmid: {len(jobs)} runs in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
