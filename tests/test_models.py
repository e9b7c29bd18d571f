import glob
import hashlib
import os

import pytest

from uvoc import decks, kit, netlist

PARAMS = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
          ".param process_mc_factor=1", ".param mismatch_factor=1"]
CONTINUOUS = ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet",
              "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
NFET = "sky130_fd_pr__special_nfet_01v8"
PFET = "sky130_fd_pr__special_pfet_01v8_hvt"


def kit_cell(name):
    return netlist.read_cell(kit.spice_netlist(), kit.full_name(name))


def plain_lines():
    base = os.path.dirname(kit.combined_models())
    return PARAMS + [f".include {os.path.join(base, 'continuous', name)}.spice" for name in CONTINUOUS]


def special_files(model, process):
    folder = os.path.join(kit.pdk_path(), "libs.ref", "sky130_fd_pr", "spice")
    return [f".include {os.path.join(folder, f'{model}__{process}.pm3.spice')}",
            f".include {os.path.join(folder, f'{model}__mismatch.corner.spice')}"]


def file_digest(lines):
    digest = hashlib.sha256()
    for line in lines:
        digest.update(line.encode() + b"\n")
        if line.startswith(".include"):
            with open(line.split(None, 1)[1], "rb") as handle:
                digest.update(handle.read())
    return digest.hexdigest()


def one_device(model):
    text = (".subckt probe A Y VGND VNB VPB VPWR\n"
            f"X0 Y A VGND VNB {model} w=420000u l=150000u\n"
            ".ends\n")
    return netlist.find_subckt(text, "probe")


# kit cells

def test_plain_cell_lines():
    lines = decks.model_lines("tt", [kit_cell("nand2_1")])
    assert list(lines) == plain_lines()
    assert decks.models_digest("tt", [kit_cell("nand2_1")]) == file_digest(plain_lines())


@pytest.mark.parametrize("process", ["tt", "ss"])
def test_special_nfet_lines(process):
    lines = list(decks.model_lines(process, [kit_cell("mux4_2")]))
    plain = list(decks.model_lines(process, [kit_cell("nand2_1")]))
    assert lines == plain + special_files(NFET, process)
    assert all(os.path.isfile(line.split(None, 1)[1]) for line in lines if line.startswith(".include"))


def test_special_pfet_lines():
    lines = list(decks.model_lines("tt", [kit_cell("dlrtp_1")]))
    assert lines == plain_lines() + special_files(PFET, "tt")


def test_both_special_fets():
    lines = list(decks.model_lines("tt", [kit_cell("dlrtp_1"), kit_cell("mux4_2")]))
    assert lines == plain_lines() + special_files(NFET, "tt") + special_files(PFET, "tt")


def test_special_digest_covers_files():
    lines = decks.model_lines("tt", [kit_cell("mux4_2")])
    digest = decks.models_digest("tt", [kit_cell("mux4_2")])
    assert digest == file_digest(lines)
    assert digest != decks.models_digest("tt", [kit_cell("nand2_1")])


def test_continuous_name_in_other_case():
    lines = decks.model_lines("tt", [one_device("SKY130_FD_PR__NFET_01V8")])
    assert list(lines) == plain_lines()


# refused models

def test_unknown_model():
    with pytest.raises(kit.KitError, match="model sky130_fd_pr__nfet_01v8_absent: .*'tt'"):
        decks.model_lines("tt", [one_device("sky130_fd_pr__nfet_01v8_absent")])


def test_special_model_in_section_without_corner_file():
    with pytest.raises(kit.KitError, match=f"model {NFET}: .*'mc'"):
        decks.model_lines("mc", [kit_cell("mux4_2")])
    with pytest.raises(kit.KitError, match=f"model {NFET}"):
        decks.models_digest("mc", [kit_cell("mux4_2")])


def small_kit(root, pm3=None):
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "corners").mkdir()
    (combined / "continuous" / "models_fet.spice").write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n")
    (combined / "sky130.lib.spice").write_text(
        ".lib tt\n.param MC_MM_SWITCH=0\n.include continuous/models_fet.spice\n.include corners/tt.spice\n.endl tt\n")
    folder = "../../../libs.ref/sky130_fd_pr/spice"
    (combined / "corners" / "tt.spice").write_text(
        f'.include "{folder}/{NFET}__tt.pm3.spice"\n.include "{folder}/{NFET}__mismatch.corner.spice"\n')
    spice = root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    spice.mkdir(parents=True)
    (spice / f"{NFET}__mismatch.corner.spice").write_text(f".param {NFET}__vth0_slope=0\n")
    if pm3 is not None:
        (spice / f"{NFET}__tt.pm3.spice").write_text(pm3)
    return spice


@pytest.fixture
def pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")
    return tmp_path


def test_special_model_file_missing(pdk_root):
    small_kit(pdk_root)
    with pytest.raises(kit.KitError, match=f"the model of {NFET}: .*{NFET}__tt.pm3.spice"):
        decks.model_lines("tt", [one_device(NFET)])


def test_corner_file_missing(pdk_root):
    small_kit(pdk_root, pm3=f".subckt {NFET} d g s b\n.ends\n")
    os.remove(pdk_root / "sky130A" / "libs.tech" / "combined" / "corners" / "tt.spice")
    with pytest.raises(kit.KitError, match=f"corner file for {NFET}: .*tt.spice"):
        decks.model_lines("tt", [one_device(NFET)])
    assert decks.model_lines("tt", [one_device("sky130_fd_pr__nfet_01v8")])[-1].endswith("models_fet.spice")


def test_special_model_not_defined(pdk_root):
    small_kit(pdk_root, pm3=f".subckt {NFET}_other d g s b\n.ends\n")
    with pytest.raises(kit.KitError, match=f"model {NFET}: .*'tt'"):
        decks.model_lines("tt", [one_device(NFET)])


def test_small_kit_lines(pdk_root):
    spice = small_kit(pdk_root, pm3=f".subckt {NFET} d g s b\n.ends\n")
    lines = decks.model_lines("tt", [one_device(NFET)])
    assert lines[-2:] == (f".include {spice / f'{NFET}__tt.pm3.spice'}",
                          f".include {spice / f'{NFET}__mismatch.corner.spice'}")
    assert decks.model_lines("tt", [one_device("sky130_fd_pr__nfet_01v8")]) == lines[:-2]


# dc truth table through ngspice

def test_mux4_dc(uvoc):
    code, out, err = uvoc("arcs", "mux4_2", "--check")
    assert code == 0, err
    assert err == ""
    assert "X = (A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)" in out
    assert "finding function" not in out and "finding arc-set" not in out
    deck = glob.glob(os.path.join("build", "arcs", "dc-*", "deck.sp"))
    assert len(deck) == 1
    with open(deck[0]) as handle:
        assert f"{NFET}__tt.pm3.spice" in handle.read()


RUSAGE = """Total elapsed time (seconds) = 2.197
Stack = 0 bytes.
Netlist loading time = 0.192759
Subckt and Param expansion time = 0.296551
Netlist parsing time = 0.122631
Total analysis time (seconds) = 1.69332
Transient analysis time = 1.63801
Transient load time = 1.11867
"""


def test_usage_of_a_run():
    usage = decks.read_usage(RUSAGE)
    assert usage["setup"] == pytest.approx(0.192759 + 0.296551 + 0.122631)
    assert usage["transient"] == pytest.approx(1.63801)
    assert decks.read_usage("rise4 = 1e-9\n") == {}
    assert decks.read_usage("Transient analysis time = fast\n") == {}
