import os
import re

import pytest

from uvoc.logic import cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "sky130_fd_sc_hdll__xnor2_1"
CORNER = "tt_025C_1v80"
DECK = os.path.join(ROOT, "build", "signoff", "hdll", "models", CELL, CORNER, "logic.sp")

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def devices(text, name):
    """(pins, [(instance, the rest of the line)]) of one subcircuit, read word for word."""
    lines = [line.split() for line in text.replace("\n+", " ").splitlines()]
    heads = [i for i, words in enumerate(lines) if len(words) > 1 and words[0].lower() == ".subckt"
             and words[1] == name]
    if len(heads) != 1:
        raise ValueError(f"{len(heads)} subcircuits {name}")
    pins, found = lines[heads[0]][2:], []
    for words in lines[heads[0] + 1:]:
        if words and words[0].lower() == ".ends":
            if not found:
                raise ValueError(f"{name} holds no device line")
            return pins, found
        if words and not words[0].startswith("*"):
            found.append((words[0], " ".join(words[1:])))
    raise ValueError(f"{name} has no .ends")


def signoff_reading(deck, name):
    """The subcircuit text that signoff's logic deck includes for a cell."""
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"no logic deck: {error}") from None
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE | re.MULTILINE)
    for path in INCLUDE.findall(text):
        if not os.path.isabs(path):
            path = os.path.join(os.path.dirname(deck), path)
        try:
            with open(path) as handle:
                included = handle.read()
        except OSError as error:
            raise ValueError(f"{deck} includes {path}, which cannot be read: {error}") from None
        if pattern.search(included):
            return included
    raise ValueError(f"{deck} includes no subcircuit {name}")


def compare(signoff_text, uvoc_text, name):
    """Differences between signoff's and uvoc's device lines of a cell, one line each."""
    signoff_pins, signoff_devices = devices(signoff_text, name)
    uvoc_pins, uvoc_devices = devices(uvoc_text, name)
    found = []
    if signoff_pins != uvoc_pins:
        found.append(f"pins: signoff {' '.join(signoff_pins)}, uvoc {' '.join(uvoc_pins)}")
    if len(signoff_devices) != len(uvoc_devices):
        found.append(f"devices: signoff {len(signoff_devices)}, uvoc {len(uvoc_devices)}")
    # signoff names an instance X and the CDL name, uvoc turns the CDL name's M into X
    for (signoff_name, signoff_line), (uvoc_name, uvoc_line) in zip(signoff_devices, uvoc_devices):
        source = "M" + uvoc_name[1:]
        if signoff_name[1:] != source or signoff_line != uvoc_line:
            found.append(f"signoff {signoff_name} {signoff_line} | uvoc {uvoc_name} {uvoc_line}")
    return found


@pytest.mark.built
def test_signoff_simulates_the_device_lines_that_uvoc_characterises():
    uvoc_text = cell.load(CELL).subckt.text
    assert compare(signoff_reading(DECK, CELL), uvoc_text, CELL) == []


SUBCKT = """\
.subckt c A VGND VNB VPB VPWR Y
{lines}.ends c
"""
UVOC_LINES = ("XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
              "XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28\n")
SIGNOFF_LINES = ("XMMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28\n"
                 "XMMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28\n")


def deck_with(tmp_path, lines, include=True):
    (tmp_path / "c.spice").write_text(SUBCKT.format(lines=lines))
    deck = tmp_path / "logic.sp"
    deck.write_text("* logic\n" + (f'.include "{tmp_path / "c.spice"}"\n' if include else "") + "xdut a 0 0 1 1 y c\n")
    return str(deck)


def test_equal_readings_give_no_difference(tmp_path):
    found = signoff_reading(deck_with(tmp_path, SIGNOFF_LINES), "c")
    assert compare(found, SUBCKT.format(lines=UVOC_LINES), "c") == []


@pytest.mark.parametrize("old, new", [("sd=0.28\nXMMP0", "sd=0.29\nXMMP0"), ("w=1.0", "w=1.00"),
                                      ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"),
                                      ("XMMP0 Y A", "XMMP0 A Y"), ("XMMN0", "XMMN1")])
def test_a_changed_line_on_either_side_is_seen(tmp_path, old, new):
    changed = SIGNOFF_LINES.replace(old, new, 1)
    assert changed != SIGNOFF_LINES
    found = signoff_reading(deck_with(tmp_path, changed), "c")
    assert len(compare(found, SUBCKT.format(lines=UVOC_LINES), "c")) == 1
    back = changed.replace("XMMN", "XMN").replace("XMMP", "XMP")
    assert len(compare(SUBCKT.format(lines=SIGNOFF_LINES), SUBCKT.format(lines=back), "c")) == 1


def test_a_device_more_on_one_side_is_seen(tmp_path):
    found = signoff_reading(deck_with(tmp_path, SIGNOFF_LINES), "c")
    assert compare(found, SUBCKT.format(lines=UVOC_LINES.splitlines(True)[0]), "c") == ["devices: signoff 2, uvoc 1"]


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="no logic deck"):
        signoff_reading(str(tmp_path / "logic.sp"), "c")


def test_a_deck_without_the_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="includes no subcircuit c"):
        signoff_reading(deck_with(tmp_path, SIGNOFF_LINES, include=False), "c")


def test_a_missing_include_fails(tmp_path):
    deck = deck_with(tmp_path, SIGNOFF_LINES)
    os.remove(tmp_path / "c.spice")
    with pytest.raises(ValueError, match="cannot be read"):
        signoff_reading(deck, "c")


def test_a_cell_without_device_lines_fails(tmp_path):
    found = signoff_reading(deck_with(tmp_path, ""), "c")
    with pytest.raises(ValueError, match="no device line"):
        compare(found, SUBCKT.format(lines=UVOC_LINES), "c")
