from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = ROOT / "designs" / "library" / "samples.toml"
CASES = ROOT / "tests" / "cases" / "descriptions"


def contents(folder):
    """Bytes of every file below folder, keyed by relative path."""
    return {path.relative_to(folder): path.read_bytes()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}
