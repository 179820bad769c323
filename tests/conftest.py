"""Shared pytest fixtures."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def regenerate(tmp_path):
    """Runs make's own recipe for a generated file with the output moved to a scratch file, so the
    committed one stays as it is; returns what the recipe wrote."""

    def run(target, module, committed):
        recipe = subprocess.run(["make", "-n", target], cwd=ROOT, check=True, capture_output=True,
                                text=True).stdout
        command = [line for line in recipe.splitlines() if module in line]
        assert len(command) == 1 and command[0].split()[-1] == committed
        written = tmp_path / Path(committed).name
        subprocess.run(command[0].split()[:-1] + [str(written)], cwd=ROOT, check=True,
                       capture_output=True, text=True)
        return written.read_text()

    return run
