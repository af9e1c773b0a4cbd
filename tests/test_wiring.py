"""Suklat extracted wiring tests."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import wiring  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "wiring.py")


def case():
    with open(os.path.join(CASES, "wiring_block.spice")) as handle:
        return handle.read()


def test_each_capacitor_counts_on_both_nets():
    nets = wiring.wiring(case())
    assert nets["inp"][0] == pytest.approx(12.5e-15)
    assert nets["inn"][0] == pytest.approx(14.5e-15)
    assert nets["inp"][1] == pytest.approx(10e-15)
    assert nets["inn"][1] == pytest.approx(11e-15)
    assert nets["vss"][0] == pytest.approx(21e-15)


def test_pair_mismatch_in_either_order():
    nets = wiring.wiring(case())
    a, b, percent = wiring.pair_mismatch(nets, "inp", "inn")
    assert percent == pytest.approx(100 * 2.0 / 13.5)
    assert wiring.pair_mismatch(nets, "inn", "inp")[2] == pytest.approx(percent)
    assert (a, b) == (nets["inp"][0], nets["inn"][0])


def test_a_missing_net_fails():
    with pytest.raises(NetlistError, match="outp"):
        wiring.pair_mismatch(wiring.wiring(case()), "outp", "inn")


def test_a_garbled_value_fails():
    with pytest.raises(NetlistError):
        wiring.wiring(case().replace("C1 inn vss 11f", "C1 inn vss 11x"))


def test_a_netlist_without_capacitors_fails():
    text = "\n".join(line for line in case().splitlines() if not line.startswith("C"))
    with pytest.raises(NetlistError, match="no capacitor"):
        wiring.wiring(text)


def test_the_command_prints_the_pair_and_fails_on_a_missing_file(tmp_path):
    path = os.path.join(CASES, "wiring_block.spice")
    result = subprocess.run([sys.executable, SCRIPT, path, "inp:inn"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "pair inp:inn 12.50 and 14.50 fF, 14.81% apart" in result.stdout
    missing = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice")],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "wiring:" in missing.stderr
