import os
import re

import pytest

from uvoc import cli, kit
from uvoc.char import plan, stage, twin, waveform
from uvoc.kit import KitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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


def test_supply_list_makes_a_corner_of_each_supply():
    names = [c.name for c in corners("--corners", "tt,ss", "--temps", "25,-40", "--vdd", "1.40,1.60")]
    assert names == ["tt_025C_1v40", "tt_025C_1v60", "tt_n40C_1v40", "tt_n40C_1v60",
                     "ss_025C_1v40", "ss_025C_1v60", "ss_n40C_1v40", "ss_n40C_1v60"]


@pytest.mark.parametrize("text, name", [("1.2", "tt_025C_1v20"), ("2.0", "tt_025C_2v00"), ("2", "tt_025C_2v00"),
                                        ("1.95", "tt_025C_1v95")])
def test_supply_written_with_two_decimals(text, name):
    found = corners("--corners", "tt", "--temps", "25", "--vdd", text)
    assert [c.name for c in found] == [name]
    assert found[0].vdd == float(text) and kit.parse_corner(name).vdd == float(text)


@pytest.mark.parametrize("text, message", [
    ("1.4,1.40", "--vdd 1.4,1.40: 1.40 given twice"),
    ("1.6,1.4,1.6", "--vdd 1.6,1.4,1.6: 1.6 given twice"),
    ("0", "--vdd 0: 0 is not a positive supply"),
    ("1.4,0.0", "0.0 is not a positive supply"),
    ("-1.2", "--vdd -1.2: -1.2 is not a positive supply"),
    ("1.4,high", "--vdd 1.4,high: 'high' is not a supply"),
    ("1.4,", "'' is not a supply"),
    ("nan", "nan is not a positive supply"),
    ("inf", "inf is not a positive supply"),
    ("1.444", "1.444 has more than two decimals"),
])
def test_supply_list_refused_with_its_value(text, message):
    with pytest.raises(KitError, match=re.escape(message)):
        corners("--corners", "tt", "--temps", "25", "--vdd", text)


def test_one_supply_keeps_the_corner_of_write_and_check():
    assert plan.named_corners("tt_025C_1v80") == [kit.parse_corner("tt_025C_1v80")]
    assert plan.named_corners("tt_025C_1v80", "1.4") == [kit.Corner("tt_025C_1v80", "tt", 25.0, 1.4)]
    assert [c.name for c in plan.named_corners("ss_n40C_1v60", "1.20,1.60")] == ["ss_n40C_1v20", "ss_n40C_1v60"]
    with pytest.raises(KitError, match="0 is not a positive supply"):
        plan.named_corners("ss_n40C_1v60", "1.20,0")


def test_plan_serves_every_supply(uvoc):
    code, out, err = uvoc("char", "--cell", "inv_1", "--plan", "--vdd", "1.40,1.95", "--grids",
                          os.path.join(ROOT, "uvoc", "grids", "sky130_fd_sc_hd.json"))
    assert code == 0, err
    assert out.splitlines() == [
        "uvoc char --cell sky130_fd_sc_hd__inv_1 --corners tt --temps 25 --vdd 1.4 --stage twin --no-write",
        "uvoc write --corner tt_025C_1v40",
        "uvoc char --cell sky130_fd_sc_hd__inv_1 --corners tt --temps 25 --vdd 1.95 --stage twin --no-write",
        "uvoc write --corner tt_025C_1v95"]


def test_cli_refuses_a_repeated_supply(uvoc):
    code, out, err = uvoc("char", "--cell", "inv_1", "--plan", "--vdd", "1.40,1.4")
    assert code == 2 and "--vdd 1.40,1.4: 1.4 given twice" in err
    code, out, err = uvoc("write", "--corner", "tt_025C_1v80", "--vdd", "-1.8")
    assert code == 2 and "-1.8 is not a positive supply" in err


SUPPLY_CORNERS = [("tt", "25", "1.40,1.60,1.95"), ("ss", "-40", "1.20"), ("ff", "-40", "2.00"), ("sf", "27", "1.40"),
                  ("fs", "27", "1.40")]


def test_plan_serves_the_release_supply_corners(uvoc):
    six, central = os.path.join(ROOT, "tests", "cases", "six.txt"), os.path.join(ROOT, "tests", "cases", "central.txt")
    written = []
    for process, temps, supplies in SUPPLY_CORNERS:
        code, out, err = uvoc("char", "--cells", six, "--cells", central, "--plan", "--corners", process, "--temps",
                              temps, "--vdd", supplies)
        assert code == 0, err
        lines = out.splitlines()
        assert sum(line.startswith("uvoc char --cell ") for line in lines) == 9 * len(supplies.split(","))
        written += [line.split()[-1] for line in lines if line.startswith("uvoc write")]
    assert written == ["tt_025C_1v40", "tt_025C_1v60", "tt_025C_1v95", "ss_n40C_1v20", "ff_n40C_2v00", "sf_027C_1v40",
                       "fs_027C_1v40"]


def test_check_of_several_supplies_takes_no_lib_folder(uvoc, tmp_path):
    code, out, err = uvoc("check", "--corner", "tt_025C_1v80", "--vdd", "1.40,1.60", "--lib", str(tmp_path))
    assert code == 2 and "--lib names the Liberty of one corner, and --vdd gives several" in err


@pytest.mark.parametrize("name", ["a/b", "", "shipped.json"])
def test_bench_record_name_must_be_a_word(uvoc, name):
    code, out, err = uvoc("bench", "--corner", "tt_025C_1v80", "--name", name)
    assert code == 2 and f"--name {name}: give a plain word" in err
