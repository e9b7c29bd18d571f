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
    default_max_transition : 1.5000000000;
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
    assert kit.kit_cell(path, "sky130_fd_sc_hd__inv_1").signal_pins()["Y"]["function"] == "(!A)"


@pytest.mark.parametrize("drop", ["time_unit", "slew_derate_from_library", "capacitive_load_unit",
                                  "slew_lower_threshold_pct_fall", "default_max_transition"])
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


@pytest.mark.parametrize("name, process, temp, vdd", [
    ("tt_025C_1v80", "tt", 25.0, 1.80),
    ("ss_n40C_1v60", "ss", -40.0, 1.60),
    ("ss_100C_1v60", "ss", 100.0, 1.60),
    ("ff_n40C_1v95", "ff", -40.0, 1.95),
    ("ff_100C_1v95", "ff", 100.0, 1.95),
])
def test_corner_names(name, process, temp, vdd):
    corner = kit.parse_corner(name)
    assert (corner.process, corner.temp, corner.vdd) == (process, temp, pytest.approx(vdd))
    assert kit.corner_name(process, temp, vdd) == name


@pytest.mark.parametrize("name", ["tt_25C_1v80x", "ss_n40_1v60", "ff_100C_195", ""])
def test_corner_name_garbled(name):
    with pytest.raises(KitError, match="expected PROCESS_TEMP_VOLTAGE"):
        kit.parse_corner(name)


def test_unknown_process_named():
    with pytest.raises(KitError, match="unknown process 'nokit'"):
        kit.parse_corner("nokit_025C_1v80")


@pytest.mark.parametrize("names", [["ss_040C_1v40", "ss_070C_1v60"], ["ss_070C_1v60", "ss_040C_1v40"]],
                         ids=["near-temp-first", "near-temp-last"])
def test_header_nearest_temperature_before_voltage(names):
    # ss_050C_1v60: 10 C and 0.20 V from ss_040C_1v40, 20 C and 0 V from ss_070C_1v60
    assert kit.nearest_kit_corner(kit.parse_corner("ss_050C_1v60"), names) == "ss_040C_1v40"


@pytest.mark.parametrize("names", [["ff_100C_1v65", "ff_100C_1v95"], ["ff_100C_1v95", "ff_100C_1v65"]],
                         ids=["near-vdd-last", "near-vdd-first"])
def test_header_voltage_breaks_a_temperature_tie(names):
    # ff_085C_1v90: 15 C from both, 0.25 V from ff_100C_1v65 and 0.05 V from ff_100C_1v95
    assert kit.nearest_kit_corner(kit.parse_corner("ff_085C_1v90"), names) == "ff_100C_1v95"


def test_header_takes_process_not_nearest_corner():
    names = ["tt_025C_1v80", "ss_n40C_1v60", "ff_n40C_1v95"]
    assert kit.nearest_kit_corner(kit.parse_corner("ff_025C_1v95"), names) == "ff_n40C_1v95"
    assert kit.nearest_kit_corner(kit.parse_corner("sf_n40C_1v80"), names) == "tt_025C_1v80"
    assert kit.nearest_kit_corner(kit.parse_corner("fs_085C_1v80"), names) == "tt_025C_1v80"


def test_header_without_kit_liberty_of_process():
    with pytest.raises(KitError, match="corner ff_025C_1v95: no kit Liberty of process ff"):
        kit.nearest_kit_corner(kit.parse_corner("ff_025C_1v95"), ["tt_025C_1v80", "ss_n40C_1v60"])


def test_kit_corners_pick_their_own_liberty():
    for name in ("tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"):
        assert kit.header_corner(kit.parse_corner(name)) == name


@pytest.mark.parametrize("corner, limit", [("ss_100C_1v40", 10.0), ("ss_n40C_1v28", 5.0), ("ss_n40C_1v60", 1.5),
                                           ("ff_n40C_1v56", 1.5)])
def test_default_max_transition_of_the_kit_headers(corner, limit):
    # the ss files at low supplies set 5 or 10 ns, the rest 1.5 ns
    header = kit.kit_header(kit.kit_liberties()[corner])
    assert float(header["default_max_transition"]) == limit


@pytest.mark.parametrize("names", [["ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v60"],
                                   ["ss_n40C_1v60", "ss_n40C_1v35", "ss_n40C_1v28"]], ids=["rising", "falling"])
@pytest.mark.parametrize("supply, chosen", [(1.30, "ss_n40C_1v28"), (1.33, "ss_n40C_1v35"), (1.20, "ss_n40C_1v28"),
                                            (2.00, "ss_n40C_1v60")], ids=["between-low", "between-high", "below-both",
                                                                          "above-both"])
def test_header_of_a_supply_between_and_beyond_the_kit_files(names, supply, chosen):
    # 1.30 V: 0.02 V from 1v28 and 0.05 V from 1v35; 1.33 V: 0.05 V and 0.02 V
    assert kit.nearest_kit_corner(kit.corner_at("ss", -40, supply), names) == chosen


@pytest.mark.parametrize("corner, chosen, limit", [
    ("ss_n40C_1v20", "ss_n40C_1v28", 5.0), ("ff_n40C_2v00", "ff_n40C_1v95", 1.5), ("tt_025C_1v40", "tt_025C_1v80", 1.5),
    ("tt_025C_1v95", "tt_025C_1v80", 1.5), ("sf_027C_1v40", "tt_025C_1v80", 1.5), ("fs_027C_1v40", "tt_025C_1v80", 1.5)])
def test_release_supplies_take_the_nearest_kit_header(corner, chosen, limit):
    assert kit.header_corner(kit.parse_corner(corner)) == chosen
    header = kit.kit_header(kit.header_liberty(kit.parse_corner(corner)))
    assert float(header["default_max_transition"]) == limit
