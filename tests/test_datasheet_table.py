"""Tests of the datasheet table"""

import pytest

from doc import datasheet_table

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def test_least_typical_and_greatest_in_both_orders(tmp_path):
    lines = ["inl,tt full_scale_ua=10.0 sample 1,0.2,LSB,schematic",
             "inl,ss_cold full_scale_ua=10.0 sample 1,0.7,LSB,schematic",
             "inl,tt full_scale_ua=10.0 sample 2,0.4,LSB,schematic",
             "inl,tt full_scale_ua=40 sample 1,0.1,LSB,schematic"]
    for order in (lines, lines[::-1]):
        values = datasheet_table.read_values(write(tmp_path, order))
        text = datasheet_table.table(values)
        row = next(line for line in text.splitlines() if "with mismatch" in line and "| 10 uA" in line)
        assert "| 0.2 | 0.3 | 0.7 |" in row
        assert "3 runs" in row


def test_typical_prefers_the_run_without_mismatch(tmp_path):
    values = datasheet_table.read_values(write(tmp_path, [
        "function_corners,tt full_scale_ua=10.0,0.28,LSB,schematic",
        "function_corners,ff_hot full_scale_ua=10.0,0.30,LSB,schematic"]))
    assert datasheet_table.typical(values[("function_corners", 10.0)]) == 0.28


def test_missing_or_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet_table.read_values(write(tmp_path, ["inl,tt full_scale_ua=10.0,,LSB,schematic"]))
    with pytest.raises(ValueError):
        datasheet_table.read_values(write(tmp_path, ["inl,tt full_scale_ua=ten,0.2,LSB,schematic"]))


def test_device_area_counts_gates_resistors_and_capacitors():
    text = ("XM1 a b c d sg13_lv_nmos w=2u l=1u ng=2 ; note\n"
            "XM2 a b c d sg13_lv_pmos w=0.5u l=4u m=3\n"
            "XR1 a b VSS rppd w=0.5u l=100u b=0\n"
            "XC1 a VSS cap_cmim w=10u l=10u ; plate\n"
            "RW a b 1k\n")
    assert datasheet_table.device_area_um2(text) == pytest.approx(2 + 6 + 50 + 100)
    with pytest.raises(ValueError):
        datasheet_table.device_area_um2("XM1 a b c d sg13_lv_nmos l=1u\n")


def write_reports(folder, figures):
    for config, values in figures.items():
        (folder / config).mkdir(parents=True)
        (folder / config / "report.json").write_text('{"figures": %s}' % values)


def test_drawn_areas_from_the_block_reports(tmp_path):
    write_reports(tmp_path, {"array": '{"array.area_um2": 8430.9}',
                             "bias": '{"bias.area_um2": 14720.0, "array.area_um2": 8430.9}',
                             "calibration": '{"cal_load.area_um2": 5291.1, "preamp.area_um2": 1790.0, '
                                            '"latch.area_um2": 775.9, "array.area_um2": 8430.9}'})
    text = datasheet_table.drawn_areas(tmp_path)
    assert "| `bias` | 14720 um2 | `signoff/bias.toml` |" in text
    assert "| `preamp` | 1790 um2 | `signoff/calibration.toml` |" in text
    assert "| all drawn | 31008 um2 | |" in text


def test_drawn_areas_with_a_missing_report_or_figure_fail(tmp_path):
    write_reports(tmp_path, {"array": '{"array.area_um2": 8430.9}', "bias": '{"bias.area_um2": 14720.0}'})
    with pytest.raises(SystemExit):
        datasheet_table.drawn_areas(tmp_path)
    write_reports(tmp_path, {"calibration": '{"cal_load.area_um2": 5291.1, "latch.area_um2": 775.9}'})
    with pytest.raises(SystemExit):
        datasheet_table.drawn_areas(tmp_path)
