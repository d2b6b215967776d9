import subprocess
from pathlib import Path

from conftest import ROOT, SAMPLES

VENV = ROOT / ".venv" / "bin"


def test_package_imports_from_outside_the_tree(tmp_path):
    found = subprocess.run([VENV / "python", "-c", "import arcus_cells; print(arcus_cells.__file__)"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve().parent == ROOT / "arcus_cells"


def test_entry_point_builds(tmp_path):
    out = tmp_path / "out"
    done = subprocess.run([VENV / "arcus-cells", "build", SAMPLES, "--out", out],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert (out / "gds" / "pair_n.gds").is_file()


def test_entry_point_refuses_a_bad_file(tmp_path):
    done = subprocess.run([VENV / "arcus-cells", "build", tmp_path / "absent.toml"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "absent.toml" in done.stderr
