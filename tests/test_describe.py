import dataclasses

import pytest

from arcus_cells import build, cli, kit, reader
from arcus_cells.describe import MatchedPair, Mosfet
from arcus_cells.views import lef

from conftest import CASES, SAMPLES, contents

GOOD = {
    Mosfet: dict(name="nmos_minimum", kind="nfet", w=0.42, l=0.15, fingers=4),
    MatchedPair: dict(name="pair_minimum", kind="nfet", w=0.42, l=0.15, fingers=2, units=2, dummies=1),
}

# field, a value that passes, a value that fails, the rule the message must name
LIMITS = [
    ("w", 0.42, 0.415, "difftap.2"),
    ("l", 0.15, 0.145, "poly.1a"),
    ("w", 0.425, 0.4225, f"{kit.GRID} um grid"),
    ("l", 0.155, 0.1525, f"{kit.GRID} um grid"),
    ("kit", kit.NAME, "nokit", f"only the {kit.NAME} kit"),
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
]


def made(cls, **change):
    return cls(**{**GOOD[cls], **change})


def message(cls, **change):
    with pytest.raises(ValueError) as caught:
        made(cls, **change)
    return str(caught.value)


# DATACLASSES

@pytest.mark.parametrize("cls", [Mosfet, MatchedPair])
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


def test_odd_fingers_allowed_for_mosfet():
    assert made(Mosfet, fingers=3).fingers == 3


def test_frozen():
    description = made(Mosfet)
    with pytest.raises(dataclasses.FrozenInstanceError):
        description.w = 0.415


# TOML

def test_samples_read():
    names = [description.name for description in reader.read(SAMPLES)]
    assert names == ["pair_n", "nmos_sample", "pmos_sample"]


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


BAD_PATHS = [CASES / name for name, *_ in BAD_FILES] + [CASES / "absent.toml"]


@pytest.mark.parametrize("path", BAD_PATHS, ids=lambda path: path.name)
def test_cli_keeps_earlier_outputs(earlier, path, capsys):
    out, before = earlier
    capsys.readouterr()
    assert cli.main(["build", str(path), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(path) in error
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
