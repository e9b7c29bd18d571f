import glob
import os
import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from uvoc import kit
from uvoc.char import waveform
from uvoc.liberty import writer
from uvoc.liberty import read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER = "tt_025C_1v80"
SPLIT = os.path.join(ROOT, "build", "lib", CORNER)

pytestmark = pytest.mark.built


def split_files():
    files = sorted(glob.glob(os.path.join(SPLIT, "*.lib")))
    assert files, f"no Liberty written under {SPLIT}"
    return files


def test_split_files_are_named_cell_and_corner():
    for path in split_files():
        with open(path) as handle:
            library = parse_liberty(handle.read())
        cells = library.get_groups("cell")
        assert len(cells) == 1
        assert read.text(library.args[0]) == f"{read.text(cells[0].args[0])}__{CORNER}"


def test_area_and_max_capacitance():
    limit = float(kit.kit_header(kit.kit_liberties()[CORNER])["default_max_transition"])
    for path in split_files():
        with open(path) as handle:
            library = parse_liberty(handle.read())
        assert float(library["default_max_transition"]) == limit
        cell = library.get_groups("cell")[0]
        name = read.text(cell.args[0])
        width, height = kit.lef_size(name)
        assert float(cell["area"]) == pytest.approx(width * height, rel=1e-6)
        for pin in cell.get_groups("pin"):
            if read.text(pin["direction"]) != "output":
                continue
            # the rule again, from the written tables: the least load where a transition row at the
            # smallest slew reaches the limit, else the largest load
            reached = []
            for timing in pin.get_groups("timing"):
                for table_name in ("rise_transition", "fall_transition"):
                    table = timing.get_groups(table_name)[0]
                    loads = read.floats(table["index_2"])
                    row = read.floats(table["values"][0])
                    for j in range(1, len(loads)):
                        if row[j] >= limit:
                            reached.append(loads[j - 1] + (limit - row[j - 1]) / (row[j] - row[j - 1])
                                           * (loads[j] - loads[j - 1]))
                            break
            expected = min(reached) if reached else loads[-1]
            assert float(pin["max_capacitance"]) == pytest.approx(expected, rel=1e-5)


def test_driver_waveform_rows_replay_their_slew():
    header = kit.kit_header(kit.kit_liberties()[CORNER])
    for path in split_files():
        with open(path) as handle:
            library = parse_liberty(handle.read())
        groups = {read.text(g["driver_waveform_name"]): g for g in library.get_groups("normalized_driver_waveform")}
        cell = library.get_groups("cell")[0]
        for pin in cell.get_groups("pin"):
            if read.text(pin["direction"]) != "input":
                continue
            for edge in ("rise", "fall"):
                group = groups[read.text(pin[f"driver_waveform_{edge}"])]
                thresholds = waveform.Thresholds.from_header(header, edge)
                levels = read.floats(group["index_2"])
                for slew, row in zip(read.floats(group["index_1"]), [read.floats(r) for r in group["values"]]):
                    assert row[0] == 0.0 and np.all(np.diff(row) > 0)
                    assert waveform.slew_of(levels, row, thresholds) == pytest.approx(slew, rel=0.01)


def test_corner_library_holds_the_split_cell_groups():
    with open(os.path.join(ROOT, "build", "lib", f"{CORNER}.lib")) as handle:
        corner_text = handle.read()
    for path in split_files():
        with open(path) as handle:
            split_text = handle.read()
        name = read.text(parse_liberty(split_text).get_groups("cell")[0].args[0])
        assert writer.cell_text(split_text, name) == writer.cell_text(corner_text, name)

        # the driver waveforms are library groups, so they are held apart
        blocks = re.findall(r"^    normalized_driver_waveform \(.*?^    \}$", split_text, re.M | re.S)
        assert blocks
        for block in blocks:
            assert corner_text.count(block) == 1
