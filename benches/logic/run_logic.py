#!/usr/bin/env python3
"""Suklat logic bench runner."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
BUILD = ROOT / "build" / "logic"
FIGURES = ("failures", "reset_unknowns", "transitions_after_done")


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    return 1


def main():
    # find cocotb, the kit's cells and the trim logic
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError:
        return fail("cocotb is not installed (make setup)")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        return fail("PDK_ROOT is not set")
    cells = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [ROOT / "rtl" / "suklat_trim.sv", cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        return fail(f"missing {', '.join(missing)}")

    # refuse Icarus before 13
    # Icarus 12 leaves the cells' delayed timing-check signals undriven, so the clock gate never opens.
    try:
        banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    except OSError:
        return fail("iverilog is not on the path")
    version = re.search(r"Icarus Verilog version (\d+)", banner)
    if not version or int(version.group(1)) < 13:
        found = banner.splitlines()[0] if banner else "no version"
        return fail(f"needs Icarus Verilog 13 or later, found {found}")

    # hand the bench and the model to the simulator's Python
    # cocotb's runner passes its own sys.path to the simulator as PYTHONPATH.
    sys.path[:0] = [str(BENCH), str(ROOT / "model")]
    BUILD.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")

    # compile the trim logic with the kit's cells
    # The cells' specify blocks make Icarus print 'sorry: ifnone'; the log keeps them out of sight.
    build_log = BUILD / "iverilog.log"
    try:
        runner.build(sources=sources, hdl_toplevel="suklat_trim", build_dir=BUILD / "cocotb",
                     timescale=("1ps", "1ps"), always=True, log_file=build_log)
    except (RuntimeError, SystemExit) as error:
        text = build_log.read_text() if build_log.is_file() else ""
        lines = [line for line in text.splitlines() if "sorry: ifnone" not in line]
        print("\n".join(lines[-20:]), file=sys.stderr)
        return fail(f"compile failed: {error}")
    print("logic bench: compiled rtl/suklat_trim.sv with the kit's cells", flush=True)

    # run the bench
    figures_file = BUILD / "figures.json"
    figures_file.unlink(missing_ok=True)
    env = {"SUKLAT_LOGIC_FIGURES": str(figures_file), "COCOTB_LOG_LEVEL": "WARNING",
           "GPI_LOG_LEVEL": "WARNING", "COCOTB_ANSI_OUTPUT": "0"}
    try:
        results = runner.test(test_module="test_suklat_trim", hdl_toplevel="suklat_trim",
                              build_dir=BUILD / "cocotb", test_dir=BUILD / "cocotb", extra_env=env)
        tests, failed = get_results(results)
    except (RuntimeError, SystemExit) as error:
        return fail(f"simulation did not finish: {error}")
    if failed or not tests or not figures_file.is_file():
        return fail(f"the cocotb test crashed ({failed} of {tests} failed, "
                    f"figures written: {figures_file.is_file()})")

    # print the figures last
    figures = json.loads(figures_file.read_text())
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
