"""Wire capacitance of the drawn top, from flat extractions."""

import importlib.util
import re
from pathlib import Path

import pytest

from ifcounter.model import decks

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("top_wiring", ROOT / "layout/top_wiring.py")
top_wiring = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top_wiring)

BLOCKS = """\
.subckt blk_a vdd vss p q
.ends blk_a
.subckt blk_b vdd vss r s t
.ends blk_b
"""

TOP = """\
.subckt ifc_channel vdd vss pin
Xa vdd vss mid pin blk_a
Xb vdd vss mid pin pin blk_b
Xdecap pin vss cap_cmim w=30u l=30u
.ends ifc_channel
"""


def test_values_and_units():
    print("checking capacitance units")
    assert top_wiring.farads("2.5f") == pytest.approx(2.5)
    assert top_wiring.farads("300a") == pytest.approx(0.3)
    assert top_wiring.farads("1.5p") == pytest.approx(1500)
    assert top_wiring.farads("2e-15") == pytest.approx(2.0)
    with pytest.raises(top_wiring.WiringError):
        top_wiring.farads("lots")


def test_net_total_counts_only_leaving_capacitors():
    print("checking that a capacitor inside a net is left out")
    capacitors = [("a", "vss", 1.0), ("a", "b", 2.0), ("b", "vss", 4.0), ("c", "a", 8.0)]
    assert top_wiring.net_total(capacitors, {"a"}) == pytest.approx(11.0)
    assert top_wiring.net_total(capacitors, {"a", "b"}) == pytest.approx(13.0)
    assert top_wiring.net_total(capacitors, {"b", "a"}) == pytest.approx(13.0)


def flat(lines):
    return "\n".join(lines) + "\n"


def test_known_top_wiring():
    print("checking the top's share on a joined net and a plain one")
    ports_of = top_wiring.read_subcircuits(BLOCKS)
    top_ports, pins = top_wiring.read_top(TOP, ports_of)
    assert top_ports == ["vdd", "vss", "pin"]
    block_a = flat(["X0 p q vss vss sg13_lv_nmos w=1u l=1u", "C0 p vss 3f", "C1 q vss 5f", "C2 p q 1f"])
    block_b = flat(["X0 r s t vss sg13_lv_nmos w=1u l=1u", "C0 r vss 2f", "C1 s t 7f", "C2 t vss 4f", "C3 s vss 1f"])
    # The top joins s and t to pin, so their 7 fF vanishes in the channel and the top adds 10 fF to pin and 6 fF to mid
    channel = flat([
        "X0 xa/p pin vss vss sg13_lv_nmos w=1u l=1u",
        "X1 xa/p pin pin vss sg13_lv_nmos w=1u l=1u",
        "C0 xa/p vss 3f", "C1 pin vss 5f", "C2 xa/p pin 1f",
        "C3 xa/p vss 2f", "C4 pin vss 4f", "C5 pin vss 1f",
        "C6 pin vss 10f", "C7 xa/p vss 6f",
    ])
    wiring = top_wiring.top_wiring(channel, {"blk_a": block_a, "blk_b": block_b}, top_ports, pins)
    assert set(wiring) == {"mid", "pin"}
    assert wiring["mid"][0] == pytest.approx(6.0)
    assert wiring["pin"][0] == pytest.approx(10.0)
    assert wiring["pin"][1] == pytest.approx(21.0)


def test_missing_net_fails():
    print("checking that a net with no name in the extraction fails")
    ports_of = top_wiring.read_subcircuits(BLOCKS)
    top_ports, pins = top_wiring.read_top(TOP, ports_of)
    block = flat(["C0 p vss 1f", "C1 q vss 1f", "C2 r vss 1f", "C3 s vss 1f", "C4 t vss 1f"])
    channel = flat(["C0 xa/p vss 1f"])
    with pytest.raises(top_wiring.WiringError):
        top_wiring.top_wiring(channel, {"blk_a": block, "blk_b": block}, top_ports, pins)


def test_garbled_netlist_fails():
    print("checking that a garbled capacitor line fails")
    with pytest.raises(top_wiring.WiringError):
        top_wiring.read_capacitors("C0 a vss\n")
    with pytest.raises(top_wiring.WiringError):
        top_wiring.read_capacitors("* nothing here\n")


def test_rewrite_replaces_every_line():
    print("checking that the wiring lines are written anew")
    text = "* title\n.subckt ifc_channel a\n* wire capacitance of the drawn top\n* old note\nCw_a a vss 9f\n.ends ifc_channel\n"
    written = top_wiring.rewrite(text, {"a": (1.234, 5.0)})
    assert "Cw_a a vss 9f" not in written
    assert "* old note" not in written
    assert "Cw_a a vss 1.23f  $ 5.00 fF in the flat channel" in written
    with pytest.raises(top_wiring.WiringError):
        top_wiring.rewrite("* no header\n", {})


def test_benches_carry_the_channel_wiring():
    print("checking every bench's wire capacitors and the model decks against the channel's netlist")
    channel = (ROOT / "cells/ifc_channel.spice").read_text()
    wiring = dict(re.findall(r"^Cw_(\w+)\s+\w+\s+vss\s+(\S+)", channel, re.MULTILINE))
    seen = {}
    for bench in sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches/lib").glob("*.inc")):
        for net, node, value in re.findall(r"^Cw_(\w+)\s+(\w+)\s+0\s+(\S+)", bench.read_text(), re.MULTILINE):
            assert node == net, f"{bench.name}: Cw_{net} sits on {node}"
            assert value == wiring[net], f"{bench.name}: Cw_{net} is {value}, the channel has {wiring[net]}"
            seen.setdefault(bench.name, set()).add(net)
    assert "bl" in seen["loop.sp"] and {"vbn", "nref"} <= seen["ical_loop.sp"]
    assert {"vbn", "nref", "bl"} <= seen["ical_powerup.inc"]
    assert decks.top_wiring("bl") == wiring["bl"]
    with pytest.raises(ValueError):
        decks.top_wiring("nowhere")
