import os

import pytest

from layout import merge

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    return open(os.path.join(CASES, name)).read()


def devices(text):
    return [line.split() for line in text.split("\n") if line.startswith("Xm")]


def test_fingers_become_one_device_with_summed_junctions():
    found = devices(merge.netlist("cell", read("fingers_schematic.sp"), read("fingers.spice")))
    fingers = [words for words in found if words[2] == "g"]
    assert len(fingers) == 1
    values = dict(word.split("=") for word in fingers[0][6:])
    assert float(values["w"]) == pytest.approx(20)
    assert int(values["nf"]) == 4
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(9 * 0.725)
    # a finger written source first gives each area to its own net
    assert {fingers[0][1]: float(values["ad"]), fingers[0][3]: float(values["as"])} == pytest.approx({"d": 3.625, "s": 2.9})


def test_other_gate_stays_apart():
    found = devices(merge.netlist("cell", read("fingers_schematic.sp"), read("fingers.spice")))
    assert sorted(words[2] for words in found) == ["g", "other"]


def test_ports_in_schematic_order_and_floating_metal_tied():
    text = merge.netlist("cell", read("fingers_schematic.sp"), read("fingers.spice"))
    assert ".subckt cell g d s other vss" in text
    assert "Rfloat0 m1_100_200# 0 1e15" in text
    assert "C0 d s 0.5p" in text


def test_unlabelled_port_fails():
    schematic = read("fingers_schematic.sp").replace("other vss", "other vss enable")
    with pytest.raises(merge.BadNetlist):
        merge.netlist("cell", schematic, read("fingers.spice"))


def test_garbled_or_empty_extraction_fails():
    with pytest.raises(merge.BadNetlist):
        merge.netlist("cell", read("fingers_schematic.sp"), read("fingers.spice").replace("ad=0.725 pd=5.29 as=1.45", "ad=0.7x5 pd=5.29 as=1.45"))
    with pytest.raises(merge.BadNetlist):
        merge.netlist("cell", read("fingers_schematic.sp"), "* nothing\n.subckt cell_flat\n.ends\n")
    with pytest.raises(merge.BadNetlist):
        merge.netlist("cell", "", read("fingers.spice"))
