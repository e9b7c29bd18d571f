import json
import os

CHAR = os.path.join("build", "char", "tt_025C_1v80")


def test_write_takes_cell_folders_only(uvoc):
    os.makedirs(os.path.join(CHAR, "sky130_fd_sc_hd__inv_1"))
    with open(os.path.join(CHAR, "stats.json"), "w") as handle:
        json.dump({"corner": "tt_025C_1v80"}, handle)
    code, out, err = uvoc("write", "--corner", "tt_025C_1v80")
    assert code == 2
    assert "sky130_fd_sc_hd__inv_1: not characterised at tt_025C_1v80" in err
    assert "stats.json" not in err


def test_write_with_nothing_characterised(uvoc):
    os.makedirs(CHAR)
    with open(os.path.join(CHAR, "stats.json"), "w") as handle:
        json.dump({}, handle)
    code, out, err = uvoc("write", "--corner", "tt_025C_1v80")
    assert code == 2
    assert "nothing characterised at tt_025C_1v80" in err
