import pytest

from kersamp import datasheet_table

LIMITS = """
[[spec]]
name = "cms_gain_m64"
figure = "read_m64.cms_gain"
min = 15.68
max = 16.32

[[spec]]
name = "noise_ratio_m4_m64"
figure = "model.noise_ratio_m4_m64"
min = 2.0

[[spec]]
name = "read_time_m128"
figure = "read_m128.read_time_us"
max = 140
stretch = true
"""

VALUES = """row,where,value,unit,netlist
cms_gain_m64,tt,15.91,,extracted
cms_gain_m64,ss_cold,15.85,,extracted
cms_gain_m64,ff_hot,15.93,,extracted
noise_ratio_m4_m64,tt,1.99,,extracted
noise_ratio_m4_m64,ss_cold,1.92,,extracted
"""


def table(tmp_path, values=VALUES, pending=""):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    csv = tmp_path / "values.csv"
    csv.write_text(values)
    return datasheet_table.render(datasheet_table.limits([limits]), datasheet_table.values(csv), "run x", pending)


def row_of(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start:start + 8]]


def test_min_typical_max_and_sources(tmp_path):
    text = table(tmp_path, pending={"noise_ratio_m4_m64"})
    gain = row_of(text, "cms_gain_m64")
    assert gain[1:4] == ["15.85", "15.91", "15.93"]
    assert gain[5] == "at least 15.68 and at most 16.32"
    assert gain[6] == "extracted blocks" and gain[7] == "met"
    ratio = row_of(text, "noise_ratio_m4_m64")
    assert ratio[1:4] == ["1.92", "1.99", "1.99"]
    assert ratio[6].startswith("model") and ratio[7] == "unmet, open"
    time = row_of(text, "read_time_m128")
    assert time[5] == "at most 140 (stretch)" and time[7] == "not measured in this run"


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        table(tmp_path, values=VALUES + "cms_gain_m64,tt,fast,,extracted\n")


def test_missing_files_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.values(tmp_path / "none.csv")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.limits([tmp_path / "none.toml"])
