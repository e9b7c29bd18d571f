import pytest

from uvoc import kit
from uvoc.kit import KitError

HEADER = """\
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
"""

CELL = """\
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
}
"""


def liberty(tmp_path, name, text):
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return str(path)


def test_well_formed(tmp_path):
    path = liberty(tmp_path, "clean", HEADER + CELL)
    header = kit.kit_header(path)
    assert header["slew_upper_threshold_pct_rise"] == "80.00000000"
    assert header["capacitive_load_unit"] == (1.0, "pf")
    assert kit.kit_pins(kit.kit_cell(path, "sky130_fd_sc_hd__inv_1"))["Y"]["function"] == "(!A)"


@pytest.mark.parametrize("drop", ["time_unit", "slew_derate_from_library", "capacitive_load_unit",
                                  "slew_lower_threshold_pct_fall"])
def test_header_lacks_attribute(tmp_path, drop):
    text = "".join(line for line in HEADER.splitlines(keepends=True) if drop not in line)
    path = liberty(tmp_path, f"lacks_{drop}", text + CELL)
    with pytest.raises(KitError, match=rf"lacks_{drop}.lib: header lacks {drop}"):
        kit.kit_header(path)


def test_header_garbled_number(tmp_path):
    text = HEADER.replace("input_threshold_pct_rise : 50.000000000", "input_threshold_pct_rise : fifty")
    path = liberty(tmp_path, "garbled_header", text + CELL)
    with pytest.raises(KitError, match="input_threshold_pct_rise"):
        kit.kit_header(path)


@pytest.mark.parametrize("cell_text, message", [
    (CELL.replace('direction : "input";', 'direction "input"'), "cannot parse"),
    (CELL.replace('pin ("Y")', 'pin ("Y"'), "cannot parse"),
    (CELL.replace("        }\n    }\n}\n", ""), "unbalanced"),
    (CELL.replace("inv_1", "inv_2"), "not in"),
], ids=["attribute", "group", "unbalanced", "absent"])
def test_cell_garbled(tmp_path, cell_text, message):
    path = liberty(tmp_path, f"cell_{message.split()[0]}", HEADER + cell_text)
    with pytest.raises(KitError, match=message):
        kit.kit_cell(path, "sky130_fd_sc_hd__inv_1")


def test_wrong_kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="no kit at .*nokit"):
        kit.pdk_path()
