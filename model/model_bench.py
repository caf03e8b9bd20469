#!/usr/bin/env python3
"""Model bench: block decks, the model built from them, and the channel on transistors."""

import json
import math
import os
import re
import signal
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import extract  # noqa: E402
import kokum_model as model  # noqa: E402
from measure import line_fit  # noqa: E402

BLOCK_DECKS = ("core_dc", "core_loop", "core_rail", "core_noise")
CHANNEL_DC = "channel_dc"
CHANNEL_DC_FIGURES = ["vout_1m", "vsense_1m", "vrail_1m", "vout_50m", "vsense_50m", "vrail_50m",
                      "vout_rail_low", "vrail_low", "vout_rail_high", "vrail_high"]
CHANNEL_BENCHES = {"bandwidth": "f3db_khz", "ripple": "rejection_db", "noise": "vn_uvrms"}
RIPPLE_FREQUENCY = 100e3
# Longest first at ss_cold, the slowest corner, so the short decks fill in beside the channel's
# DC sweep and the two AC decks of the core.
DECK_ORDER = (CHANNEL_DC, "core_rail", "core_loop", "channel_ripple", "channel_noise", "channel_bandwidth",
              "core_dc", "core_noise")
MOST_PROCESSES = 4
DECK_FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|doAnalyses:|timestep too small|"
                          r"no such vector|cannot open", re.IGNORECASE | re.MULTILINE)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


# DECKS

def compose(deck, header, netlist):
    """The deck with the corner's header and the cells after its title, and absolute includes."""
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{deck}: no title line")
    folder = os.path.dirname(os.path.abspath(deck))
    text = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            line = ".include " + os.path.normpath(os.path.join(folder, fields[1]))
        text.append(line)
    return "\n".join(text + [".end"]) + "\n"


def run_deck(deck, name, folder, header, netlist, runner):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist))
    returncode, log = runner.run(name, ["ngspice", "-b", f"{name}.sp"], folder)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    failure = DECK_FAILURE.search(log)
    if returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}), see {name}.log")
    return log


class Runner:
    """Starts ngspice runs from several threads, and kills those still running once one fails."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = set()
        self.stopped = False

    def run(self, name, command, folder):
        with self.lock:
            if self.stopped:
                raise BenchError(f"{name}: not run, another deck failed")
            process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       text=True)
            self.running.add(process)
        try:
            stdout, stderr = process.communicate()
        finally:
            with self.lock:
                self.running.discard(process)
        if self.stopped:
            raise BenchError(f"{name}: stopped, another deck failed")
        return process.returncode, stdout + stderr

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.running:
                process.kill()


def processes():
    """At most MOST_PROCESSES ngspice runs, and no more than the CPUs that this process may use."""
    try:
        available = len(os.sched_getaffinity(0))
    except AttributeError:
        available = os.cpu_count() or 1
    return max(1, min(MOST_PROCESSES, available))


def run_decks(jobs, folder, header, netlist):
    """Runs every (deck, name) job, a few at once, and raises the first failure."""
    runner = Runner()
    with ThreadPoolExecutor(max_workers=processes()) as pool:
        futures = [pool.submit(run_deck, deck, name, folder, header, netlist, runner) for deck, name in jobs]
        try:
            wait(futures, return_when=FIRST_EXCEPTION)
            for future in futures:
                if future.done() and future.exception() is not None:
                    raise future.exception()
        finally:
            runner.stop()


def printed(log, names, deck):
    values = {}
    for name, value in PRINTED.findall(log):
        values[name.lower()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: did not print {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise BenchError(f"{deck}: printed a value that is not finite")
    return {name: values[name] for name in names}


def channel_figures(folder):
    """The transistor figures that the channel decks of one run printed."""
    figures = {}
    for name, wanted in [(CHANNEL_DC, CHANNEL_DC_FIGURES)] + [(f"channel_{bench}", [figure])
                                                            for bench, figure in CHANNEL_BENCHES.items()]:
        try:
            with open(os.path.join(folder, f"{name}.log")) as handle:
                log = handle.read()
        except OSError as error:
            raise BenchError(f"{name}.log: {error.strerror}") from None
        figures.update(printed(log, wanted, name))
    return figures


# FIGURES

def compare(p, channel):
    """Model figures, channel figures and their differences, each as (name, value)."""
    figures = []

    # TRANSFER AT 50 MV
    model_50 = float(model.vout(p, channel["vsense_50m"], channel["vrail_50m"]))
    figures.append(("vout_50mv_v", model_50))
    figures.append(("vout_50mv_transistor_v", channel["vout_50m"]))
    figures.append(("error_fs_pct", 100 * abs(model_50 - channel["vout_50m"]) / model.FULL_SCALE))

    # 1 MV IN PERCENT OF READING
    reading = model.GAIN * channel["vsense_1m"]
    model_1 = 100 * (float(model.vout(p, channel["vsense_1m"], channel["vrail_1m"])) - reading) / reading
    transistor_1 = 100 * (channel["vout_1m"] - reading) / reading
    figures += [("out_1mv_pct", model_1), ("out_1mv_transistor_pct", transistor_1),
                ("out_1mv_diff_pct", abs(model_1 - transistor_1))]

    # RAIL SHIFT
    shift = float(model.vout(p, channel["vsense_50m"], channel["vrail_high"])
                  - model.vout(p, channel["vsense_50m"], channel["vrail_low"]))
    transistor_shift = channel["vout_rail_high"] - channel["vout_rail_low"]
    figures += [("rail_shift_uv", 1e6 * shift), ("rail_shift_transistor_uv", 1e6 * transistor_shift),
                ("rail_shift_diff_db", ratio_db(shift, transistor_shift))]

    # RIPPLE AT 100 KHZ
    rejection = float(model.rejection_db(p, 0.05, RIPPLE_FREQUENCY))
    figures += [("rejection_100k_db", rejection), ("rejection_100k_transistor_db", channel["rejection_db"]),
                ("rejection_diff_db", abs(rejection - channel["rejection_db"]))]

    # BANDWIDTH
    bandwidth = model.bandwidth(p, 0.05) / 1e3
    figures += [("bandwidth_khz", bandwidth), ("bandwidth_transistor_khz", channel["f3db_khz"]),
                ("bandwidth_diff_pct", 100 * abs(bandwidth / channel["f3db_khz"] - 1))]

    # NOISE
    noise = model.noise_rms(p) * 1e6
    figures += [("noise_uvrms", noise), ("noise_transistor_uvrms", channel["vn_uvrms"]),
                ("noise_diff_pct", 100 * abs(noise / channel["vn_uvrms"] - 1))]

    # MODEL'S OWN TRANSFER
    vsense = np.linspace(0.01, 0.09, 81)
    inl, slope = line_fit(vsense, model.vout(p, vsense), 0.01, 0.09, model.FULL_SCALE)
    figures += [("gain_vv", slope), ("inl_fs_pct", inl)]
    return figures


def ratio_db(value, reference):
    """How far two shifts of the same sign are apart in dB; a sign apart counts as 99 dB."""
    if value == 0 or reference == 0 or (value > 0) != (reference > 0):
        return 99.0
    return abs(20 * math.log10(value / reference))


# MAIN

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_CORNER"], vdd)


def deck_jobs():
    """(deck, name) of every deck the bench runs, longest first."""
    decks = os.path.join(ROOT, "bench", "model")
    jobs = {name: os.path.join(decks, f"{name}.sp") for name in BLOCK_DECKS + (CHANNEL_DC,)}
    for bench in CHANNEL_BENCHES:
        jobs[f"channel_{bench}"] = os.path.join(ROOT, "bench", f"{bench}.sp")
    return [(jobs[name], name) for name in DECK_ORDER]


def stop_on_term(signum, frame):
    raise SystemExit(128 + signum)


def main():
    signal.signal(signal.SIGTERM, stop_on_term)
    try:
        folder, header, netlist, corner, vdd = environment()

        # SIMULATIONS
        run_decks(deck_jobs(), folder, header, netlist)

        # MODEL FROM THE BLOCK DECKS
        record = extract.parameters(folder, corner, vdd)
        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(record, handle, indent=1)
        parameters = model.load(os.path.join(folder, "model_parameters.json"))

        channel = channel_figures(folder)
        for name, value in compare(parameters, channel):
            print(f"{name} = {value:.6g}")
    except (BenchError, extract.ExtractError, model.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
