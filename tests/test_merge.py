"""Suklat parallel-device merge tests."""

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "scripts"))

import merge_parallel as mp  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(os.path.dirname(HERE), "scripts", "merge_parallel.py")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    """Name to (nodes, parameters) of each transistor line."""
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            found[words[0]] = (words[1:5], dict(w.split("=", 1) for w in words[6:]))
    return found


def merged():
    return mp.merge(read("merge_flat.spice"), *mp.schematic_ports(read("merge_schematic.spice")))


def device_on(found, nodes, length="0.13u", model="sg13_lv_nmos"):
    """The one transistor on these nodes with this length."""
    hits = [(name, params) for name, (on, params) in found.items()
            if on == nodes and params["l"] == length]
    assert len(hits) == 1, hits
    return hits[0]


def test_three_fingers_become_one_device_of_m3():
    text, before, after = merged()
    assert (before, after) == (6, 4)
    found = devices(text)
    name, params = device_on(found, ["out", "in", "vss", "vss"])
    assert params["m"] == "3"
    # X1 is drawn source first: its as and ad swap before the mean
    assert float(params["ad"]) == pytest.approx((0.4 + 0.4 + 0.4) / 3 * 1e-12)
    assert float(params["as"]) == pytest.approx((0.6 + 0.2 + 0.8) / 3 * 1e-12)
    assert float(params["ps"]) == pytest.approx((4.6 + 1.6 + 5.0) / 3 * 1e-6)
    assert len(found) == 4


def test_other_gate_length_or_type_stay_apart():
    found = devices(merged()[0])
    assert "m" not in device_on(found, ["out", "in", "vdd", "vdd"])[1]
    assert "m" not in device_on(found, ["out", "vss", "vss", "vss"])[1]
    assert "m" not in device_on(found, ["out", "in", "vss", "vss"], length="0.5u")[1]


def test_every_transistor_is_marked_extracted_and_caps_pass():
    text = merged()[0]
    assert all(params["pre_layout"] == "0" for _, params in devices(text).values())
    assert "C0 in out 0.2f" in text and "C1 out vss 1.5f" in text
    assert ".subckt mergecase vdd vss in out" in text


def test_a_port_missing_from_the_layout_fails():
    schematic = read("merge_schematic.spice").replace("in out", "in out spare")
    with pytest.raises(mp.NetlistError, match="spare"):
        mp.merge(read("merge_flat.spice"), *mp.schematic_ports(schematic))


def test_a_garbled_number_fails():
    flat = read("merge_flat.spice").replace("ad=0.2p", "ad=0.2pq")
    with pytest.raises(mp.NetlistError, match="unreadable"):
        mp.merge(flat, *mp.schematic_ports(read("merge_schematic.spice")))


def test_an_other_cell_fails():
    flat = read("merge_flat.spice").replace(".subckt mergecase", ".subckt nocell")
    with pytest.raises(mp.NetlistError, match="nocell"):
        mp.merge(flat, *mp.schematic_ports(read("merge_schematic.spice")))


def test_a_missing_input_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             os.path.join(CASES, "merge_schematic.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_shuffled_lines_give_the_same_bytes():
    flat = read("merge_flat.spice")
    lines = flat.splitlines()
    body = [line for line in mp.logical_lines(flat) if line[:1] in "XC"]
    shuffled = "\n".join(lines[:2] + body[::-1] + ["C2 vss out 0.1f $ **FLOATING", ".ends"])
    again = "\n".join(lines[:2] + body + ["C2 out vss 0.1f", ".ends"])
    schematic = mp.schematic_ports(read("merge_schematic.spice"))
    first, second = mp.merge(shuffled, *schematic)[0], mp.merge(again, *schematic)[0]
    assert first == second
    assert first.splitlines()[-1] == ".ends"
    assert [line.split()[0] for line in first.splitlines() if line.startswith("X")] == ["X0", "X1", "X2", "X3"]


def test_a_capacitor_without_a_value_fails():
    flat = read("merge_flat.spice").replace("C1 in out 0.2f", "C1 in out")
    with pytest.raises(mp.NetlistError, match="2 nodes and a value"):
        mp.merge(flat, *mp.schematic_ports(read("merge_schematic.spice")))
