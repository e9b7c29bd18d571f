import pytest

from uvoc.char import store
from uvoc.char.store import PointStore, StoreError


def point(key, delay=0.0412):
    return {"key": key, "kind": "delay", "cell": "sky130_fd_sc_hd__inv_1", "output": "Y", "related": "A",
            "when": "1", "edge": "rise", "slew_index": 2, "load_index": 3, "slew_ns": 0.0531329,
            "load_pf": 0.00952062, "delay_ns": delay, "transition_ns": 0.1234,
            "capacitance_pf": 0.0}


def with_crc(body):
    return f"{body},{store.checksum(body)}\n"


def test_round_trip():
    original = point("k1")
    assert store.parse_line(store.format_line(original), 1, "points.csv") == original


@pytest.mark.parametrize("garble, message", [
    (lambda line: line[:-1], "cut short"),
    (lambda line: line[:len(line) // 2], "cut short"),
    (lambda line: line[:line.index("0.0412") + 4] + "\n", "checksum"),
    (lambda line: line[:-3] + ("0" if line[-3] != "0" else "1") + line[-2:], "checksum"),
    (lambda line: line.replace("0.0412", "0.0413"), "checksum"),
    (lambda line: "\n", "checksum"),
    (lambda line: with_crc(line.rsplit(",", 1)[0].replace("0.0412", "0.04x2")), "number cannot be read"),
    (lambda line: with_crc(line.rsplit(",", 1)[0].replace(",2,3,", ",two,3,")), "number cannot be read"),
    (lambda line: with_crc(line.rsplit(",", 1)[0].replace(",Y,A,", ",Y,")), "expected 14 fields"),
], ids=["no-newline", "half", "cut-in-number", "crc", "edited", "blank", "float", "int", "fields"])
def test_garbled_line(garble, message):
    line = garble(store.format_line(point("k1")))
    with pytest.raises(StoreError, match=rf"points.csv:7: .*{message}"):
        store.parse_line(line, 7, "points.csv")


def write(path, lines):
    with open(path, "w") as handle:
        handle.writelines(lines)


def test_load_strict_and_lenient(tmp_path):
    path = tmp_path / "points.csv"
    good = [store.format_line(point(f"k{n}", 0.04 + n / 1000)) for n in range(3)]
    bad = good[1].replace("0.041", "0.042")
    write(path, [good[0], bad, good[2], good[1][:20]])

    with pytest.raises(StoreError, match=r"points.csv:2: checksum"):
        PointStore(str(path)).load(strict=True)

    lenient = PointStore(str(path)).load(strict=False)
    assert sorted(lenient.points) == ["k0", "k2"]
    assert lenient.points["k2"]["delay_ns"] == 0.042
    assert len(lenient.rejected) == 2
    assert ":2: checksum" in lenient.rejected[0] and ":4: line is cut short" in lenient.rejected[1]


def test_compact_then_append(tmp_path):
    path = tmp_path / "w" / "points.csv"
    path.parent.mkdir()
    write(path, [store.format_line(point("k0")), store.format_line(point("k1"))[:30]])

    kept = PointStore(str(path)).load(strict=False)
    kept.compact()
    kept.append([point("k2", 0.05)])

    reread = PointStore(str(path)).load(strict=True)
    assert sorted(reread.points) == ["k0", "k2"]
    assert reread.rejected == []


def test_missing_file(tmp_path):
    path = str(tmp_path / "points.csv")
    with pytest.raises(StoreError, match="no measured points"):
        PointStore(path).load(strict=True)
    assert PointStore(path).load(strict=False).points == {}
