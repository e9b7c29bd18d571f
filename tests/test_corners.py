import re

import pytest

from uvoc import cli, kit
from uvoc.char import plan, stage, twin, waveform
from uvoc.kit import KitError

USER = "uvoc char --cells six.txt --corners tt,ss,ff,sf,fs --temps -40,27,85".split()[1:]


def corners(*argv):
    if argv[:1] != ("char",):
        argv = ("char", "--cell", "inv_1") + argv
    args = cli.build_parser().parse_args(cli.joined_values(list(argv)))
    return plan.corners(args.corners, args.temps, args.vdd)


def test_user_command_gives_fifteen_corners_in_order():
    names = [corner.name for corner in corners(*USER)]
    assert names == [f"{process}_{temp}_{vdd}" for process, vdd in
                     (("tt", "1v80"), ("ss", "1v60"), ("ff", "1v95"), ("sf", "1v80"), ("fs", "1v80"))
                     for temp in ("n40C", "027C", "085C")]


def test_kit_corners():
    names = [corner.name for corner in corners("--corners", "ss,ff", "--temps", "-40,100")]
    assert names == ["ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95"]
    assert [kit.header_corner(kit.parse_corner(name)) for name in names] == names


def test_supply_option():
    assert [c.name for c in corners("--corners", "ss", "--temps", "100", "--vdd", "1.40")] == ["ss_100C_1v40"]


@pytest.mark.parametrize("temps, message", [("-40,27,-40", "-40.0 given twice"), ("-40,hot", "'hot' is not"),
                                            ("25,", "'' is not")])
def test_temperature_list_fails(temps, message):
    with pytest.raises(KitError, match=message):
        corners("--corners", "tt", "--temps", temps)


def test_unknown_process_fails_with_its_name():
    with pytest.raises(KitError, match="unknown process 'nokit'"):
        corners("--corners", "tt,nokit", "--temps", "25")


def test_repeated_process_fails():
    with pytest.raises(KitError, match="ss given twice"):
        corners("--corners", "ss,tt,ss", "--temps", "25")


@pytest.mark.parametrize("name", ["sf_027C_1v80", "fs_n40C_1v80", "ss_n40C_1v60", "ff_100C_1v95"])
def test_deck_takes_the_section_of_its_process(kit_views, name):
    corner = kit.parse_corner(name)
    header = kit.kit_header(kit.header_liberty(corner))
    bench = stage.Bench(kit_views["inv_1"], corner, corner.process, header)
    levels = waveform.levels_for(bench.thresholds.values())
    times = twin.ramp_rows("A", "rise", [0.05], levels, bench.thresholds["rise"])["rows"][0]["times"]
    row = bench.row("r0", "A", {}, "rise", [("Y", "fall")], times, levels, 1, 2.0)
    deck = bench.render([0.001], [row], "table")
    parameters = re.findall(r"parameters_fet_(\w+)\.spice", deck)
    assert parameters == [corner.process]
    assert [float(t) for t in re.findall(r"^\.temp\s+(\S+)", deck, re.M)] == [corner.temp]
