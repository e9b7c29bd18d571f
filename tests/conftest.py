import os

import pytest

from uvoc import cli
from uvoc.logic import cell

CASES = os.path.join(os.path.dirname(__file__), "cases")

SIX = ["a221oi_1", "mux2i_2", "xnor2_1", "nand3b_4", "o2bb2ai_1", "fa_1"]
CENTRAL = ["inv_1", "buf_1", "nand2_1"]
NINE = SIX + CENTRAL


@pytest.fixture(scope="session")
def kit_views():
    return {name: cell.load(name) for name in NINE}


@pytest.fixture
def case():
    return lambda name: os.path.join(CASES, name)


@pytest.fixture
def uvoc(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)

    def run(*argv):
        code = cli.main(list(argv))
        out, err = capsys.readouterr()
        return code, out, err

    return run
