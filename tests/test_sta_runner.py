import os

import pytest

from uvoc.sta import runner


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_output_of_a_clean_run(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, 'echo "arrival rise fall 0.25"; echo "top $UVOC_STA_TOP"')
    output = runner.run("path.tcl", {"UVOC_STA_TOP": "ring"}, str(tmp_path / "run"), "sta")
    assert output.splitlines() == ["arrival rise fall 0.25", "top ring"]
    assert (tmp_path / "run" / "sta.log").read_text() == output


@pytest.mark.parametrize("body, message", [
    ('echo "Warning 1140: a.lib line 1, library x already exists."; echo "arrival rise fall 0.25"',
     r"OpenSTA: Warning 1140: .* \(1 warning or error lines\)"),
    ('echo "arrival rise fall 0.25"; echo "Error: b.lib line 3, syntax error" >&2',
     r"OpenSTA: Error: b.lib line 3"),
    ('echo "arrival rise fall 0.25"; exit 3', r"OpenSTA exit 3"),
    ('echo "arrival rise fall 0.25"; kill -KILL $$', r"OpenSTA ended by signal 9"),
    ('echo "arrival rise fall 0.25"; kill -TERM $$', r"OpenSTA ended by signal 15"),
], ids=["warning", "error-on-stderr", "exit", "kill", "term"])
def test_a_run_that_warns_exits_or_is_killed_fails(tmp_path, monkeypatch, body, message):
    fake_sta(tmp_path, monkeypatch, body)
    with pytest.raises(runner.StaError, match=message):
        runner.run("path.tcl", {}, str(tmp_path / "run"), "sta")


def test_missing_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.StaError, match="not on PATH"):
        runner.run("path.tcl", {}, str(tmp_path / "run"), "sta")


def test_scripts_share_the_common_lines():
    for script, common in (("path.tcl", "link.tcl"), ("ring.tcl", "common.tcl"), ("common.tcl", "link.tcl")):
        with open(os.path.join(runner.SCRIPTS, script)) as handle:
            first = handle.readline().strip()
        assert first == f"source [file join [file dirname [info script]] {common}]"
