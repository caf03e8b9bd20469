#!/usr/bin/env python3

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# SWEEP PLAN
LENGTHS_UM = (0.5, 1.0, 2.0, 4.0, 6.0, 10.0)
TEMPERATURES_C = (-40.0, 27.0, 125.0)
NMOS_VSB_V = (0.0, 1.8, 2.2, 2.7)
VDS_V = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 1.5)
VGS_STOP_V = 3.3
VGS_STEP_V = 0.01
WIDTH_UM = 10.0
FINGER_MAX_UM = 10.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("nmos", "pmos")
RUN_TIMEOUT_S = 300

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
OP_NAMES = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg")

COLUMNS = {
    "nmos": ("vgs", "vds", "vsb", "id", "gm", "gds", "gmb", "gm_id", "id_w", "vth", "vdsat", "cgg"),
    "pmos": ("vsg", "vsd", "vbs", "id", "gm", "gds", "gmb", "gm_id", "id_w", "vth", "vdsat", "cgg"),
}
UNITS = ("V", "V", "V", "A", "S", "S", "S", "S/A", "A/m", "V", "V", "F")
ID, GM, GDS, GMB, GM_ID, ID_W, VTH, VDSAT, CGG = range(3, 12)

# ngspice reports most trouble on stdout and still exits 0
LOG_FAILURE = re.compile(
    r"error|warning|unknown|unable|abort|fatal|no such|not found|cannot|can't|singular|failed|interrupted",
    re.IGNORECASE,
)
LOG_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class GmidError(Exception):
    pass


def vgs_grid():
    steps = int(round(VGS_STOP_V / VGS_STEP_V))
    return np.round(np.arange(steps + 1) * VGS_STEP_V, 6)


def table_name(device, process, length_um, temp_c, vsb_v):
    return f"{device}_{process}_l{length_um:g}_t{temp_c:g}_vsb{vsb_v:g}.csv"


def device_path(device):
    return f"n.xm1.nsg13_hv_{device}"


def op_vectors(device):
    return [f"@{device_path(device)}[{name}]" for name in OP_NAMES] + ["vd#branch"]


# KIT FILES
def kit_files(pdk_root, pdk):
    ngspice_dir = Path(pdk_root) / pdk / "libs.tech" / "ngspice"
    corner_lib = ngspice_dir / "models" / "cornerMOShv.lib"
    osdi = [ngspice_dir / "osdi" / name for name in OSDI_FILES]
    missing = [str(path) for path in [corner_lib, *osdi] if not path.is_file()]
    if missing:
        raise GmidError("model files not found: " + ", ".join(missing))
    return corner_lib, osdi


def find_ngspice(name):
    path = shutil.which(name)
    if path is None:
        raise GmidError(f"ngspice not found: {name}")
    return path


# DECK
def spiceinit_text(osdi):
    lines = ["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"


def deck_text(job, corner_lib):
    device = job["device"]
    sign = 1.0 if device == "nmos" else -1.0
    fingers = max(1, math.ceil(WIDTH_UM / FINGER_MAX_UM - 1e-9))
    vectors = " ".join(op_vectors(device))
    lines = [
        f"* gm/ID sweep {device} l={job['l']:g}u {job['temp']:g} C {job['process']}",
        f".lib '{corner_lib}' mos_{job['process']}",
        f".options temp={job['temp']:g}",
        f"vd d 0 {sign * VDS_V[0]:g}",
        "vg g 0 0",
        "vs s 0 0",
        f"vb b 0 {-sign * job['vsb'] + 0.0:g}",
        f"xm1 d g s b sg13_hv_{device} w={WIDTH_UM:g}u l={job['l']:g}u ng={fingers}",
        ".control",
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index, vds in enumerate(VDS_V):
        lines += [
            f"alter vd dc = {sign * vds:g}",
            f"dc vg 0 {sign * VGS_STOP_V:g} {sign * VGS_STEP_V:g}",
            f"wrdata {sweep_file(index)} {vectors}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_file(index):
    return f"sweep_{index:02d}.data"


# OUTPUT PARSING
def check_log(text, temp_c):
    problems = [line.strip() for line in text.splitlines() if LOG_FAILURE.search(line)]
    if problems:
        raise GmidError("ngspice reported: " + " | ".join(problems[:4]))
    temps = LOG_TEMPERATURE.findall(text)
    if len(temps) != len(VDS_V):
        raise GmidError(f"ngspice ran {len(temps)} analyses, expected {len(VDS_V)}")
    for value in temps:
        if abs(float(value) - temp_c) > 1e-6:
            raise GmidError(f"ngspice ran at {value} C, expected {temp_c:g} C")


def parse_wrdata(path, names, sweep):
    """Read one wrdata file with a single scale column and return the data columns."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: ngspice output missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"{path}: ngspice output is empty")

    header = lines[0].split()
    if header[1:] != list(names):
        raise GmidError(f"{path}: unexpected columns {header}, expected scale and {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)

    if len(rows) != len(sweep):
        raise GmidError(f"{path}: {len(rows)} sweep points, expected {len(sweep)}")
    data = np.array(rows)
    if not np.allclose(data[:, 0], sweep, rtol=0, atol=1e-6):
        raise GmidError(f"{path}: sweep values differ from the requested grid")
    return data[:, 1:]


def assemble_table(job, sweeps):
    """Turn the raw sweeps (one per VDS) into table rows in magnitudes."""
    vgs = vgs_grid()
    blocks = []
    for vds, raw in zip(VDS_V, sweeps):
        ids, gm, gds, gmb, vth, vdss, cgg, branch = raw.T
        drain = np.abs(branch)
        current = np.abs(ids)

        # a wrong vector mapping shows up as a mismatch against the drain source current
        strong = current > 1e-7
        if not np.any(strong):
            raise GmidError(f"{job['name']}: no point above 100 nA at VDS {vds:g} V")
        if np.any(np.abs(drain[strong] - current[strong]) > 0.01 * current[strong]):
            raise GmidError(f"{job['name']}: model ids disagrees with the drain current at VDS {vds:g} V")
        if np.any(current <= 0):
            raise GmidError(f"{job['name']}: zero drain current at VDS {vds:g} V")

        block = np.column_stack([
            vgs,
            np.full_like(vgs, vds),
            np.full_like(vgs, job["vsb"]),
            current,
            np.abs(gm),
            np.abs(gds),
            np.abs(gmb),
            np.abs(gm) / current,
            current / (WIDTH_UM * 1e-6),
            np.abs(vth),
            np.abs(vdss),
            np.abs(cgg),
        ])
        blocks.append(block)
    return np.vstack(blocks)


def write_table(path, job, table):
    header = [
        f"# device sg13_hv_{job['device']}, process {job['process']}",
        f"# w_um {WIDTH_UM:g} l_um {job['l']:g} temp_c {job['temp']:g} {COLUMNS[job['device']][2]}_v {job['vsb']:g}",
        "# units " + " ".join(UNITS),
    ]
    if job["device"] == "pmos":
        header.append("# magnitudes: vsg, vsd, vbs and |id|")
    partial = path.with_name(path.name + ".partial")
    with partial.open("w", newline="") as handle:
        handle.write("\n".join(header) + "\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS[job["device"]])
        for row in table:
            writer.writerow([f"{value:.6e}" for value in row])
    os.replace(partial, path)


# RUNS
def run_job(job, ngspice, corner_lib, osdi, out_dir):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = Path(work)
        # ngspice reads .spiceinit from the deck's folder as well, so both live together
        (work / ".spiceinit").write_text(spiceinit_text(osdi))
        (work / "sweep.sp").write_text(deck_text(job, corner_lib))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(work))
        try:
            result = subprocess.run(
                [ngspice, "-b", "sweep.sp"], cwd=work, env=env,
                capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
            )
        except subprocess.TimeoutExpired:
            raise GmidError(f"{job['name']}: ngspice timed out after {RUN_TIMEOUT_S} s") from None
        except OSError as error:
            raise GmidError(f"{job['name']}: ngspice could not start: {error}") from None

        log = result.stdout + result.stderr
        (work / "sweep.log").write_text(log)
        if result.returncode != 0:
            last = log.strip().splitlines()[-1:] or ["(no output)"]
            raise GmidError(f"{job['name']}: ngspice exited with {result.returncode}: {last[0]}")
        try:
            check_log(log, job["temp"])
            names = op_vectors(job["device"])
            sign = 1.0 if job["device"] == "nmos" else -1.0
            sweeps = [
                parse_wrdata(work / sweep_file(index), names, sign * vgs_grid())
                for index in range(len(VDS_V))
            ]
        except GmidError as error:
            raise GmidError(f"{job['name']}: {error}") from None

    table = assemble_table(job, sweeps)
    write_table(out_dir / job["name"], job, table)
    return job["name"]


def plan_jobs(devices, process, lengths, temps, vsbs):
    jobs = []
    for device in devices:
        for length in lengths:
            for temp in temps:
                for vsb in (vsbs if device == "nmos" else (0.0,)):
                    jobs.append({
                        "device": device, "process": process, "l": length,
                        "temp": temp, "vsb": vsb,
                        "name": table_name(device, process, length, temp, vsb),
                    })
    return jobs


def build(args):
    if args.jobs < 1:
        raise GmidError("-j must be at least 1")
    shortest = 0.45 if "nmos" in args.device else 0.40
    for length in args.l:
        if not shortest <= length <= 10.0:
            raise GmidError(f"L of {length:g} um is outside the model range of {shortest:g} to 10 um")
    corner_lib, osdi = kit_files(args.pdk_root, args.pdk)
    ngspice = find_ngspice(args.ngspice)

    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    index = out_dir / f"index_{args.process}.csv"
    index.unlink(missing_ok=True)

    jobs = plan_jobs(args.device, args.process, args.l, args.temp, args.vsb)
    for job in jobs:
        (out_dir / job["name"]).unlink(missing_ok=True)

    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_job, job, ngspice, corner_lib, osdi, out_dir): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                future.result()
            except GmidError as error:
                failures.append(str(error))
                for pending in futures:
                    pending.cancel()

    # a build that failed anywhere leaves none of its tables behind
    if failures:
        for job in jobs:
            (out_dir / job["name"]).unlink(missing_ok=True)
        raise GmidError("\n".join(failures))

    with index.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "process", "l_um", "temp_c", "vsb_v", "table"])
        for job in jobs:
            writer.writerow([job["device"], job["process"], f"{job['l']:g}", f"{job['temp']:g}",
                             f"{job['vsb']:g}", job["name"]])
    print(f"{len(jobs)} tables in {out_dir}")


# LOOKUP
def read_table(path, device):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: table not found")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    if not rows or tuple(rows[0]) != COLUMNS[device]:
        raise GmidError(f"{path}: unexpected header")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError:
        raise GmidError(f"{path}: not a number in the table") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(COLUMNS[device]):
        raise GmidError(f"{path}: table is empty or ragged")
    return data


def interpolate_row(rows, key, target, logarithmic=False):
    """Interpolate every column at the first crossing of rows[:, key] through target."""
    values = np.log(rows[:, key]) if logarithmic else rows[:, key]
    goal = math.log(target) if logarithmic else target
    for index in range(len(values) - 1):
        low, high = values[index], values[index + 1]
        if min(low, high) <= goal <= max(low, high) and low != high:
            fraction = (goal - low) / (high - low)
            return rows[index] + fraction * (rows[index + 1] - rows[index])
    return None


def point_at_vds(block, args):
    if args.vgs is not None:
        return interpolate_row(block, 0, args.vgs)
    if args.idw is not None:
        return interpolate_row(block, ID_W, args.idw, logarithmic=True)

    # gm/ID is single-valued only above its weak-inversion peak
    peak = int(np.argmax(block[:, GM_ID]))
    return interpolate_row(block[peak:], GM_ID, args.gmid)


def lookup(args):
    name = table_name(args.device, args.process, args.l, args.temp, args.vsb)
    data = read_table(Path(args.tables) / name, args.device)

    vds_values = np.unique(data[:, 1])
    if not vds_values[0] - 1e-9 <= args.vds <= vds_values[-1] + 1e-9:
        raise GmidError(f"VDS of {args.vds:g} V is outside the table's {vds_values[0]:g} to {vds_values[-1]:g} V")
    upper = int(np.searchsorted(vds_values, args.vds - 1e-9))
    lower = upper if abs(vds_values[upper] - args.vds) < 1e-9 else upper - 1

    points = []
    for vds in {vds_values[lower], vds_values[upper]}:
        point = point_at_vds(data[np.abs(data[:, 1] - vds) < 1e-9], args)
        if point is None:
            raise GmidError(f"the requested point is outside the table at VDS {vds:g} V")
        points.append(point)
    if len(points) == 1:
        point = points[0]
    else:
        low, high = sorted(points, key=lambda row: row[1])
        fraction = (args.vds - low[1]) / (high[1] - low[1])
        point = low + fraction * (high - low)

    columns = COLUMNS[args.device]
    figures = [
        (columns[0], point[0], "V"),
        ("id_w", point[ID_W], "A/m"),
        ("gm_id", point[GM_ID], "S/A"),
        ("gds_id", point[GDS] / point[ID], "1/V"),
        ("gm_gds", point[GM] / point[GDS], "V/V"),
        ("gmb_gm", point[GMB] / point[GM], ""),
        ("vth", point[VTH], "V"),
        ("vov", point[0] - point[VTH], "V"),
        ("vdsat", point[VDSAT], "V"),
        ("cgg_w", point[CGG] / (WIDTH_UM * 1e-6), "F/m"),
    ]
    for label, value, unit in figures:
        print(f"{label} = {value:.5g} {unit}".rstrip())


# COMMAND LINE
def build_parser():
    parser = argparse.ArgumentParser(description="Build gm/ID tables of the sg13_hv devices.")
    parser.add_argument("--out", required=True, help="folder for the tables")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs")
    parser.add_argument("--process", choices=PROCESSES, default="tt")
    parser.add_argument("--device", nargs="+", choices=DEVICES, default=list(DEVICES))
    parser.add_argument("--l", nargs="+", type=float, default=list(LENGTHS_UM), help="channel lengths in um")
    parser.add_argument("--temp", nargs="+", type=float, default=list(TEMPERATURES_C), help="temperatures in C")
    parser.add_argument("--vsb", nargs="+", type=float, default=list(NMOS_VSB_V), help="NMOS source-bulk voltages")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--pdk", default="ihp-sg13g2")
    parser.add_argument("--ngspice", default="ngspice")
    return parser


def lookup_parser():
    parser = argparse.ArgumentParser(prog="gmid.py lookup", description="Interpolate a gm/ID table.")
    parser.add_argument("tables", help="folder written by the build")
    parser.add_argument("--device", choices=DEVICES, required=True)
    parser.add_argument("--process", choices=PROCESSES, default="tt")
    parser.add_argument("--l", type=float, required=True, help="channel length in um")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vsb", type=float, default=0.0, help="VSB (NMOS) or VBS (PMOS) in V")
    parser.add_argument("--vds", type=float, required=True, help="VDS (NMOS) or VSD (PMOS) in V")
    way_in = parser.add_mutually_exclusive_group(required=True)
    way_in.add_argument("--gmid", type=float, help="gm/ID in S/A")
    way_in.add_argument("--idw", type=float, help="ID/W in A/m (equal to uA/um)")
    way_in.add_argument("--vgs", type=float, help="VGS (NMOS) or VSG (PMOS) in V")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv and argv[0] == "lookup":
            lookup(lookup_parser().parse_args(argv[1:]))
        else:
            build(build_parser().parse_args(argv))
    except GmidError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
