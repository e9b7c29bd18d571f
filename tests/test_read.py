import pytest

from uvoc import kit
from uvoc.liberty import read

CORNER = kit.parse_corner("tt_025C_1v80")

HEADER = '''library ("cellx__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25;
    lu_table_template ("delay") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }
    lu_table_template ("wave") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
    }
    normalized_driver_waveform ("wave") {
        driver_waveform_name : "A_rise";
        index_1 ("0.01, 0.1");
        index_2 ("0, 0.5, 1");
        values ("0.001, 0.006, 0.012", "0.01, 0.06, 0.12");
    }
'''

CELL = '''    cell ("cellx") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.004;
            fall_capacitance : 0.003;
            driver_waveform_rise : "A_rise";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ("0.01, 0.03", "0.02, 0.05");
                }
            }
        }
    }
}
'''


def write(tmp_path, text, name="cellx.lib"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_header_units_pins_and_tables(tmp_path):
    path = write(tmp_path, HEADER + CELL)
    library = read.Library.read(path)
    library.check_corner(CORNER)
    cell = library.cell("cellx")
    assert library.time_unit() == 1e-9 and library.capacitance_unit() == 1e-12
    assert cell.capacitance("A", "rise") == pytest.approx(0.004) and cell.capacitance("A", "fall") == 0.003
    assert cell.arcs() == {("Y", "A"): {"negative_unate"}}
    assert cell.signal_pins()["Y"] == {"direction": "output", "function": "(!A)"}
    slews, loads, values = cell.table(cell.timing("Y", "A", None, "negative_unate"), "cell_rise")
    assert (slews, loads, values) == ([0.01, 0.1], [0.001, 0.01], [[0.01, 0.03], [0.02, 0.05]])
    slew, points = cell.driver_waveform("A", "rise", 1)
    assert slew == pytest.approx(0.1e-9) and points[-1] == (pytest.approx(0.12e-9), 1.0)


def test_one_cell_with_the_header(tmp_path):
    path = write(tmp_path, HEADER + CELL.replace('cell ("cellx")', 'cell ("other")') + "\n" + CELL)
    library = read.Library.read_cell(path, "cellx")
    assert library.cell_names() == ["cellx"] and library.time_unit() == 1e-9


def test_missing_file(tmp_path):
    with pytest.raises(read.LibertyError, match=r"cannot read .*absent\.lib"):
        read.Library.read(str(tmp_path / "absent.lib"))


@pytest.mark.parametrize("old, new, message", [
    ('direction : "output";', 'direction "output";', r'garbled\.lib:\d+: cannot parse Liberty in pin \("Y"\) at '
                                                     r"'direction \"output\";'"),
    ('pin ("Y") {', 'pin ("Y" {', r'garbled\.lib:\d+: cannot parse Liberty in cell \("cellx"\) at \'pin \("Y" \{\''),
], ids=["attribute", "group"])
def test_garbled_group(tmp_path, old, new, message):
    path = write(tmp_path, HEADER + CELL.replace(old, new), "garbled.lib")
    with pytest.raises(read.LibertyError, match=message):
        read.Library.read(path)


def test_garbled_group_in_one_cell_of_a_large_file(tmp_path):
    text = HEADER + CELL.replace('cell ("cellx")', 'cell ("other")') + CELL.replace('direction : "output";',
                                                                                    'direction "output";')
    path = write(tmp_path, text, "garbled.lib")
    line = text.splitlines().index('            direction "output";') + 1
    with pytest.raises(read.LibertyError, match=rf"garbled\.lib:{line}: cannot parse Liberty in pin \(\"Y\"\)"):
        read.Library.read_cell(path, "cellx")


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.01, 0.03", "0.02, 0.05");', 'values ("0.01, 0.03");', "cell_rise: 1 rows for 2 slews and 2 loads"),
    ('values ("0.01, 0.03", "0.02, 0.05");', 'values ("0.01, 0.03", "0.02");', "cell_rise: 2 rows for 2 slews"),
    ('index_1 ("0.01, 0.1");\n                    index_2', 'index_1 ("0.01, 0.1, 1");\n                    index_2',
     "cell_rise: 2 rows for 3 slews and 2 loads"),
    ('values ("0.01, 0.03", "0.02, 0.05");', 'values ("0.01, x", "0.02, 0.05");', "cell_rise: index or values"),
], ids=["rows", "columns", "index", "number"])
def test_table_count_mismatch(tmp_path, old, new, message):
    path = write(tmp_path, HEADER + CELL.replace(old, new))
    cell = read.Library.read(path).cell("cellx")
    timing = cell.timing("Y", "A", None, "negative_unate")
    with pytest.raises(read.LibertyError, match=rf"cellx\.lib: cellx A {message}"):
        cell.table(timing, "cell_rise")


def test_wrong_corner_and_units(tmp_path):
    library = read.Library.read(write(tmp_path, HEADER.replace("nom_voltage : 1.8", "nom_voltage : 1.6") + CELL))
    with pytest.raises(read.LibertyError, match="nom_voltage 1.6 is not that of corner tt_025C_1v80"):
        library.check_corner(CORNER)
    library = read.Library.read(write(tmp_path, HEADER.replace('"1ns"', '"1fortnight"') + CELL, "unit.lib"))
    with pytest.raises(read.LibertyError, match="time_unit 1fortnight not understood"):
        library.time_unit()


def test_rewritten_file_is_read_again(tmp_path):
    path = write(tmp_path, HEADER + CELL)
    assert read.Library.read(path).cell("cellx").capacitance("A", "fall") == 0.003
    write(tmp_path, HEADER + CELL.replace("fall_capacitance : 0.003;", "fall_capacitance : 0.0035;"))
    assert read.Library.read(path).cell("cellx").capacitance("A", "fall") == 0.0035
