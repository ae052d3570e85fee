import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run_build(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "twinpump", *map(str, arguments)], cwd=cwd,
                          capture_output=True, text=True)


def run_magic(script):
    magicrc = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]


def draw(path, out) -> Path:
    """Build one cell's views into `out` and its GDS through Magic, as make does."""
    path = Path(path)
    result = run_build("--out", out, path)
    assert result.returncode == 0, result.stderr
    run_magic(Path(out) / "magic" / f"{path.stem}.tcl")
    gds = Path(out) / "gds" / f"{path.stem}.gds"
    (Path(out) / "gds" / f"{path.stem}.part.gds").rename(gds)
    return gds


@pytest.fixture
def variant(tmp_path):
    """Write a copy of a case with some fields changed, under the new entry name."""
    def make(case: str, name: str, **changes) -> Path:
        fields = yaml.safe_load((CASES / f"{case}.yaml").read_text())[case]
        for key, value in changes.items():
            if value is None:
                fields.pop(key, None)
            else:
                fields[key] = value
        # composites find the cells they place beside them
        (tmp_path / "small_mirror.yaml").write_text((CASES / "small_mirror.yaml").read_text())
        path = tmp_path / f"{name}.yaml"
        path.write_text(yaml.safe_dump({name: fields}, sort_keys=False))
        return path
    return make


def pair(variant, **changes) -> Path:
    """A steering pair written over small_mirror, with some fields changed."""
    fields = dict(primitive="steering_pair", units={
        "A": {"device": "down", "gate": "GD", "drain": "OUT", "count": 2},
        "B": {"device": "idle", "gate": "GDB", "drain": "OUTB", "count": 2}},
        source="SN", pattern="interdigitated", rows=2, dummy_net="SN", matched={"pair": ["down", "idle"]},
        ports=["OUT", "OUTB", "GD", "GDB", "SN", "VSS"])
    fields.update(changes)
    return variant("small_mirror", "pair", **fields)
