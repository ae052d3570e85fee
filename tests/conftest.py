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
