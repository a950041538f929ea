import pytest

from kersamp import merge_fingers
from pathlib import Path

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_two_fingers_become_one_device():
    text, before, after, dropped = merge_fingers.merge(CASE.read_text())
    assert (before, after, dropped) == (3, 2, 1)
    pair = next(fields for fields in devices(text) if "tail" in fields)
    assert pair[1:5] == ["a", "g", "tail", "vss"]
    values = dict(field.split("=") for field in pair[6:])
    assert float(values["w"]) == pytest.approx(20e-6)
    assert values["ng"] == "2"
    assert float(values["ad"]) == pytest.approx(3.8e-12)
    assert float(values["as"]) == pytest.approx(6.8e-12)
    assert float(values["ps"]) == pytest.approx(41.36e-6)
    assert values["l"] == "1u"


def test_capacitors_and_parasitics_kept():
    text, *_ = merge_fingers.merge(CASE.read_text())
    assert "X4 a b cap_cmim l=18.2u w=18.2u" in text
    assert "X3 vss vss" not in text
    assert "C5 a vss 3.1f" in text
    assert text.index("X0 ") < text.index(".ends")


@pytest.mark.parametrize("old, new", [("w=10u l=1u pre", "w=10u 1u pre"), ("w=2u", "w=2q")])
def test_garbled_device_fails(old, new):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(CASE.read_text().replace(old, new, 1))


def test_no_device_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge("* empty\n.subckt core a\n.ends core\n")
