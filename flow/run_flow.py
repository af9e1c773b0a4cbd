#!/usr/bin/env python3
"""Suklat trim logic flow."""

import math
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CONFIG = os.path.join(HERE, "config.mk")
CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?"


class FlowError(Exception):
    pass


# report parsing
def read_report(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def worst_slacks(text):
    """Setup and hold worst slack in ns from report_worst_slack."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"worst slack (max|min) (\S+)\s*$", line.strip())
        if not match:
            continue
        side, value = match.groups()
        if side in found:
            raise FlowError(f"two worst {side} slacks in one report")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"worst {side} slack '{value}' is not a number")
        found[side] = float(value)
    for side in ("max", "min"):
        if side not in found:
            raise FlowError(f"no worst {side} slack in the report")
    return found["max"], found["min"]


def worst(*slacks):
    if not slacks or not all(math.isfinite(slack) for slack in slacks):
        raise FlowError(f"no finite slack among {slacks}")
    return min(slacks)


def drc_count(text):
    """Violations in a report of check_drc, which is empty for a clean route."""
    count = len(re.findall(r"^violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("the DRC report holds no violation but is not empty")
    return count


def antenna_count(text):
    counts = re.findall(r"\bANT-0002\] Found (\d+) net violations", text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna count from check_antennas, found {len(counts)}")
    return int(counts[0])


# flow runs
def core_count():
    count = len(os.sched_getaffinity(0))
    cap = os.environ.get("FLOW_MAX_CORES", "").strip()
    if cap:
        if not cap.isdigit() or int(cap) < 1:
            raise FlowError(f"FLOW_MAX_CORES must be a positive whole number, not '{cap}'")
        count = min(count, int(cap))
    return count


def run(label, command, log_path, env, cwd):
    """Run one command with its output in a log."""
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = read_report(log_path)
    if status != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise FlowError(f"{label} failed with exit code {status}; see {log_path}\n{tail}")
    return text


def flow_environment(work):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    env = dict(os.environ)

    # Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb, as in CI, so keep it short.
    env["TMPDIR"] = "/tmp"
    env["SUKLAT_DRC_REPORT"] = os.path.join(work, "final_drc.rpt")
    env["SUKLAT_ANTENNA_REPORT"] = os.path.join(work, "final_antennas.rpt")
    return env


def make(work, env, cores, *arguments):
    return ["make", "--no-print-directory", "-f", os.path.join(env["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", *arguments]


def run_script(script, stem, work, env, cores):
    """Run a Tcl file beside this script in OpenROAD, with the flow's variables."""
    command = make(work, env, cores, "run", f"RUN_SCRIPT={os.path.join(HERE, script)}",
                   f"RUN_LOG_NAME_STEM={stem}")
    return run(stem, command, os.path.join(work, f"{stem}.log"), env, work)


def main():
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.join(os.path.abspath(base), "flow")
    try:
        cores = core_count()
        env = flow_environment(work)

        # start from an empty work folder
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)

        # run the flow
        print(f"running the flow in {work} on {cores} cores ...", flush=True)
        start = time.monotonic()
        run("the flow", make(work, env, cores, "finish"), os.path.join(work, "flow.log"),
            env, work)
        print(f"flow done in {time.monotonic() - start:.0f} s", flush=True)

        # check the final route
        print("checking DRC and antennas of the final route ...", flush=True)
        log = run_script("final_checks.tcl", "final_checks", work, env, cores)
        drc = drc_count(read_report(env["SUKLAT_DRC_REPORT"]))
        antennas = antenna_count(log)
        print(f"DRC violations {drc}, antenna violations {antennas}", flush=True)

        # time each corner alone
        slacks = {}
        for corner in CORNERS:
            print(f"timing the {corner} corner ...", flush=True)
            log = run_script("corner_timing.tcl", f"timing_{corner}", work,
                             dict(env, SUKLAT_CORNER=corner), cores)
            setup, hold = worst_slacks(log)
            slacks[corner] = worst(setup, hold)
            print(f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {drc + antennas}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
