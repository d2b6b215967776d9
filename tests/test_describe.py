import dataclasses

import pytest

from arcus_cells import build, cli, kit, reader
from arcus_cells.describe import (MOST_LENGTH, MOST_NAME, MOST_WIDTH, ROW_GATES, CurrentMirror, DeviceArray,
                                  MatchedPair, Mosfet)
from arcus_cells.views import lef

from conftest import CASES, SAMPLES, contents

GOOD = {
    Mosfet: dict(name="nmos_minimum", kind="nfet", w=0.42, l=0.15, fingers=4),
    MatchedPair: dict(name="pair_minimum", kind="nfet", w=0.42, l=0.15, fingers=2, units=2, dummies=1),
    DeviceArray: dict(name="array_minimum", kind="nfet", w=0.42, l=0.15, devices={"a": 2, "b": 1}, pattern="aba"),
    CurrentMirror: dict(name="mirror_minimum", kind="nfet", w=0.42, l=0.15, reference=1, outputs=[4],
                        pattern="aaraa"),
}

# field, a value that passes, a value that fails, the rule the message must name
LIMITS = [
    ("w", 0.42, 0.415, "difftap.2"),
    ("l", 0.15, 0.145, "poly.1a"),
    ("w", 0.425, 0.4225, f"{kit.GRID} um grid"),
    ("l", 0.155, 0.1525, f"{kit.GRID} um grid"),
    ("kit", kit.NAME, "nokit", f"only the {kit.NAME} kit"),
    ("w", MOST_WIDTH, MOST_WIDTH + kit.GRID, "widest finger in the kit's model bins"),
    ("l", MOST_LENGTH, MOST_LENGTH + kit.GRID, "longest gate in the kit's model bins"),
    ("name", "n" * MOST_NAME, "n" * (MOST_NAME + 1), f"at most {MOST_NAME}, the longest GDSII structure name"),
]

# file, key, value as written in the message, reason
BAD_FILES = [
    ("narrow.toml", "w", "0.415", "difftap.2"),
    ("short.toml", "l", "0.145", "poly.1a"),
    ("off_grid.toml", "w", "0.4225", f"{kit.GRID} um grid"),
    ("odd_fingers.toml", "fingers", "3", "even finger count"),
    ("nokit.toml", "kit", "'nokit'", f"only the {kit.NAME} kit"),
    ("unknown_key.toml", "multiplier", "", "unknown"),
    ("garbled.toml", "w", "", "not valid TOML"),
    ("nan_width.toml", "w", "nan", "finite number"),
    ("inf_width.toml", "w", "inf", "finite number"),
    ("not_table.toml", "mosfet", "1", "not a table"),
    ("non_ascii.toml", "name", "'ñ'", "ASCII identifier"),
    ("fingers_past.toml", "fingers", "65", f"at most {ROW_GATES}"),
    ("row_past.toml", "fingers", "16", "66 gates"),
    ("wide_past.toml", "w", "1000.005", "at most 1000 um"),
    ("long_past.toml", "l", "20.005", "at most 20 um"),
    ("name_past.toml", "name", "'name_one_past_the_gdsii_limit_33c'", "33 characters, at most 32"),
]


def made(cls, **change):
    return cls(**{**GOOD[cls], **change})


def message(cls, **change):
    with pytest.raises(ValueError) as caught:
        made(cls, **change)
    return str(caught.value)


# DATACLASSES

@pytest.mark.parametrize("cls", [Mosfet, MatchedPair, DeviceArray, CurrentMirror])
@pytest.mark.parametrize("field, good, bad, rule", LIMITS)
def test_limit(cls, field, good, bad, rule):
    assert getattr(made(cls, **{field: good}), field) == good
    text = message(cls, **{field: bad})
    assert f"{cls.__name__}.{field} = {bad!r}" in text
    assert rule in text


@pytest.mark.parametrize("fingers", [1, 3])
def test_odd_fingers_in_one_row(fingers):
    text = message(MatchedPair, fingers=fingers)
    assert f"MatchedPair.fingers = {fingers}" in text
    assert "even finger count" in text
    assert made(MatchedPair, fingers=fingers + 1).fingers == fingers + 1


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
@pytest.mark.parametrize("field", ["w", "l"])
def test_length_not_finite(field, value):
    assert "finite number" in message(Mosfet, **{field: value})


@pytest.mark.parametrize("name", ["ñ", "pair_ñ", "Ωmega", "a-b", "1pair", ""])
def test_name_not_an_ascii_identifier(name):
    assert "ASCII identifier" in message(Mosfet, name=name)


@pytest.mark.parametrize("value", [1e9, 10**400], ids=["1e9", "10**400"])
@pytest.mark.parametrize("field", ["w", "l"])
def test_length_far_past_the_bound(field, value):
    """1e9 um ran the drawing out of memory; a whole number too large for a float overflowed"""
    assert "at most" in message(Mosfet, **{field: value})


def test_fingers_at_and_past_the_row_bound():
    assert made(Mosfet, fingers=ROW_GATES).fingers == ROW_GATES
    assert f"at most {ROW_GATES}" in message(Mosfet, fingers=ROW_GATES + 1)


def test_pair_row_at_and_past_the_bound():
    """2 x 2 units x 14 fingers and 2 x 4 dummies fill 64 gates; one more dummy a side is past"""
    assert made(MatchedPair, fingers=14, units=2, dummies=4).dummies == 4
    assert "66 gates" in message(MatchedPair, fingers=14, units=2, dummies=5)
    assert "66 gates" in message(MatchedPair, fingers=2, units=16, dummies=1)


# ARRAYS AND MIRRORS

@pytest.mark.parametrize("cls, change, reason", [
    (DeviceArray, dict(pattern="aab"), "not centred"),
    (DeviceArray, dict(pattern="bab"), "holds"),
    (DeviceArray, dict(pattern="abca"), "holds"),
    (DeviceArray, dict(pattern=""), "a string of device letters"),
    (DeviceArray, dict(devices={"A": 1}, pattern="A"), "one lower-case letter"),
    (DeviceArray, dict(devices={"ab": 1}, pattern="ab"), "one lower-case letter"),
    (DeviceArray, dict(devices={"a": 0}, pattern=""), "at least 1"),
    (DeviceArray, dict(devices=[("a", 1)], pattern="a"), "a table of one to eight devices"),
    (DeviceArray, dict(fingers=1), "even finger count"),
    (CurrentMirror, dict(pattern="raaaa"), "not centred"),
    (CurrentMirror, dict(pattern="aaaa"), "holds"),
    (CurrentMirror, dict(outputs=[]), "one to seven"),
    (CurrentMirror, dict(outputs=[0]), "at least 1"),
    (CurrentMirror, dict(reference=0), "at least 1"),
    (CurrentMirror, dict(fingers=3), "even finger count"),
    (CurrentMirror, dict(dummies=0), "at least 1"),
])
def test_array_rule(cls, change, reason):
    assert reason in message(cls, **change)


@pytest.mark.parametrize("change, reason", [
    (dict(pattern="abab"), "abba in one row, or abba/baab in two"),
    (dict(pattern="abba/baab", units=2), "a multiple of 4"),
    (dict(pattern="abba/baab", units=6), "a multiple of 4"),
    (dict(pattern="abba/baab", units=4, fingers=1, l=0.185), "single-finger units need at least 0.19"),
    (dict(pattern="abba/baab", units=4, fingers=15, dummies=3), "66 gates"),
])
def test_two_row_pair_rule(change, reason):
    assert reason in message(MatchedPair, **change)


@pytest.mark.parametrize("change", [dict(pattern="abba/baab", units=4, fingers=1, l=0.19),
                                    dict(pattern="abba/baab", units=4, fingers=3),
                                    dict(pattern="abba/baab", units=4, fingers=15, dummies=2)])
def test_two_row_pair_allowed(change):
    assert made(MatchedPair, **change).rows == ["abba", "baab"]


@pytest.mark.parametrize("pattern, reason", [("ab/ab", "not centred"), ("aa/bb", "not centred"),
                                             ("aba/b", "one length"), ("a/b/a/b/a", "one to four rows")])
def test_array_rows_rule(pattern, reason):
    letters = pattern.replace("/", "")
    devices = {letter: letters.count(letter) for letter in set(letters)}
    assert reason in message(DeviceArray, devices=devices, pattern=pattern)


def test_array_in_two_rows():
    assert made(DeviceArray, devices={"a": 2, "b": 2}, pattern="ab/ba").rows == ["ab", "ba"]
    assert made(CurrentMirror, reference=2, outputs=[2], pattern="ar/ra").rows == ["ar", "ra"]


@pytest.mark.parametrize("cls, change", [
    (DeviceArray, dict(devices={"a": 2, "b": 2}, pattern="abba", fingers=14, dummies=4)),
    (CurrentMirror, dict(fingers=12, dummies=2)),
])
def test_array_row_at_and_past_the_bound(cls, change):
    assert made(cls, **change).fingers == change["fingers"]
    assert "gates, at most 64" in message(cls, **{**change, "dummies": change["dummies"] + 1})


def test_array_ports():
    assert made(DeviceArray).ports == ("da", "ga", "db", "gb", "s", "b")
    assert made(CurrentMirror).ports == ("dref", "dout", "g", "s", "b")
    assert made(CurrentMirror, reference=2, outputs=[2, 4], pattern="babrrbab").ports == (
        "dref", "dout1", "dout2", "g", "s", "b")


def test_odd_fingers_allowed_for_mosfet():
    assert made(Mosfet, fingers=3).fingers == 3


def test_frozen():
    description = made(Mosfet)
    with pytest.raises(dataclasses.FrozenInstanceError):
        description.w = 0.415


# TOML

def test_samples_read():
    names = [description.name for description in reader.read(SAMPLES)]
    assert names == ["pair_n", "pair_n2", "pair_p", "nmos_sample", "pmos_sample", "mirror_n", "mirror_p",
                     "cross_n", "cross_p"]


def test_file_gives_same_dataclass():
    mosfet, pair = reader.read(CASES / "minimum.toml")
    assert mosfet == Mosfet("nmos_minimum", "nfet", 0.42, 0.15, fingers=4)
    assert pair == MatchedPair("pair_p_minimum", "pfet", 0.42, 0.15, fingers=4, units=4, dummies=2)


@pytest.mark.parametrize("name, key, value, reason", BAD_FILES)
def test_bad_file(name, key, value, reason):
    path = CASES / name
    with pytest.raises(reader.DescriptionError) as caught:
        reader.read(path)
    text = str(caught.value)
    assert str(path) in text
    assert f"key '{key}'" in text
    assert value in text
    assert reason in text


@pytest.mark.parametrize("order", [("twin_a.toml", "twin_b.toml"), ("twin_b.toml", "twin_a.toml")])
def test_cell_in_two_files_refused(order, tmp_path, capsys):
    paths = [CASES / name for name in order]
    with pytest.raises(reader.DescriptionError) as caught:
        reader.read_files(paths)
    assert f"{paths[1]}: key 'name': cell twin is described in {paths[0]} too" == str(caught.value)
    out = tmp_path / "build"
    assert cli.main(["build", *map(str, paths), "--out", str(out)]) == 1
    assert "cell twin" in capsys.readouterr().err
    assert not out.exists()


def test_same_file_twice_refused():
    with pytest.raises(reader.DescriptionError, match="described twice"):
        reader.read_files([CASES / "twin_a.toml", CASES / "twin_a.toml"])


def test_build_refuses_one_name_twice(tmp_path):
    with pytest.raises(ValueError, match="twin is described twice"):
        build.build([made(Mosfet, name="twin"), made(Mosfet, name="twin", w=0.5)], tmp_path)
    assert not list(tmp_path.iterdir())


def test_directory_refused():
    with pytest.raises(reader.DescriptionError) as caught:
        reader.read(CASES)
    assert str(caught.value) == f"{CASES}: a directory, not a description file"


def test_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(reader.DescriptionError) as caught:
        reader.read(path)
    assert str(path) in str(caught.value)


# EARLIER OUTPUTS KEPT

@pytest.fixture
def earlier(tmp_path):
    """A good build in tmp_path/build and the bytes it wrote."""
    out = tmp_path / "build"
    assert cli.main(["build", str(CASES / "minimum.toml"), "--out", str(out)]) == 0
    before = contents(out)
    assert len(before) == 8
    return out, before


BAD_PATHS = [CASES / name for name, *_ in BAD_FILES] + [CASES / "absent.toml", CASES]


@pytest.mark.parametrize("path", BAD_PATHS, ids=lambda path: path.name)
def test_cli_keeps_earlier_outputs(earlier, path, capsys):
    out, before = earlier
    capsys.readouterr()
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error
    assert error.count("\n") == 1
    assert contents(out) == before
    assert not list(out.rglob(".part.*"))


@pytest.mark.parametrize("path", BAD_PATHS, ids=lambda path: path.name)
def test_build_keeps_earlier_outputs(earlier, path):
    out, before = earlier
    with pytest.raises(reader.DescriptionError):
        build.build(reader.read(path), out)
    assert contents(out) == before
    assert not list(out.rglob(".part.*"))


def test_failed_view_keeps_earlier_outputs(earlier, monkeypatch):
    out, before = earlier

    def broken(drawing, path, generator):
        path.write_text("MACRO")
        raise OSError("no space left on device")

    monkeypatch.setattr(lef, "write", broken)
    wider = made(Mosfet, w=0.5)
    with pytest.raises(OSError):
        build.build([wider], out)
    assert contents(out) == before
    assert not list(out.rglob(".part.*"))


def test_build_at_the_bounds(tmp_path):
    """A finger of the widest w and the longest l, under the longest name, builds"""
    out = tmp_path / "build"
    assert cli.main(["build", str(CASES / "bounds.toml"), "--out", str(out)]) == 0
    name = "nmos_at_bounds_w1000_l20_name_32"
    assert sorted(path.name for path in out.rglob("*") if path.is_file()) == sorted(
        f"{name}.{suffix}" for suffix in ("gds", "spice", "lef", "json"))
    assert " w=1000" in (out / "spice" / f"{name}.spice").read_text()


# WRITE ERRORS

def test_cli_out_is_a_file(tmp_path, capsys):
    """An --out that is a regular file is refused on one line naming the path, for root too"""
    out = tmp_path / "build"
    out.write_text("a file\n")
    assert cli.main(["build", str(CASES / "minimum.toml"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error == f"arcus-cells build: {out / 'gds'}: Not a directory\n"
    assert out.read_text() == "a file\n"


def test_cli_gds_write_fails(earlier, capsys):
    """A GDS view that klayout cannot write is one line, and its clean-up does not fail in turn"""
    out, before = earlier
    blocked = out / "gds" / ".part.nmos_minimum.gds"
    blocked.mkdir()
    capsys.readouterr()
    assert cli.main(["build", str(CASES / "minimum.toml"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"arcus-cells build: {out}: ")
    assert str(blocked) in error
    assert error.count("\n") == 1
    assert contents(out) == before
    assert [path for path in out.rglob(".part.*") if path.is_file()] == []
