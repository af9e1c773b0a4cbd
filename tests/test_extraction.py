"""Suklat extraction order test: two extractions of each drawn block give the same netlist."""

import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                       "ihp-sg13g2.magicrc")
BLOCKS = ("suklat_preamp", "suklat_latch", "suklat_dac")


def extract(cell, root):
    """Extract the block's GDS in a folder of its own and merge it, as make pex does."""
    os.makedirs(os.path.join(root, "build", "layout"))
    os.makedirs(os.path.join(root, "build", "pex", cell))
    shutil.copy(os.path.join(ROOT, "build", "layout", f"{cell}.gds"), os.path.join(root, "build", "layout"))
    script = os.path.join(ROOT, "layout", "suklat_extract.tcl")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script],
                            cwd=root, env=dict(os.environ, SUKLAT_CELL=cell), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    merged = os.path.join(root, f"{cell}.spice")
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_parallel.py"),
                    os.path.join(root, "build", "pex", cell, f"{cell}.flat.spice"),
                    os.path.join(ROOT, "cells", f"{cell}.spice"), merged], check=True)
    with open(merged, "rb") as handle:
        return handle.read()


@pytest.mark.parametrize("cell", BLOCKS)
def test_two_extractions_give_the_same_bytes(cell, tmp_path):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    assert os.path.exists(gds), f"{gds} is missing: run make layout first"
    print(f"extracting {cell} twice", flush=True)
    first = extract(cell, str(tmp_path / "first"))
    second = extract(cell, str(tmp_path / "second"))
    assert first == second
