"""The logic's two Icarus self-checks: the trim rule and the calibration sequence."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCHES = ROOT / "tests" / "rtl"


def run_testbench(top, sources, tmp_path):
    # A missing simulator fails here rather than skipping
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"

    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{BENCHES}", f"-I{RTL}", "-s", top, "-o", str(image),
                    *map(str, sources)], check=True, cwd=tmp_path, timeout=120)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=300)
    return done.returncode, done.stdout + done.stderr


def test_trim_rule(tmp_path):
    code, log = run_testbench("illoc_trim_tb", [BENCHES / "illoc_trim_tb.sv", RTL / "illoc_trim.sv"], tmp_path)
    assert code == 0, log
    assert "trim test: pass" in log, log


def test_sequence(tmp_path):
    sources = [BENCHES / "illoc_sequence_tb.sv", *sorted(RTL.glob("illoc_*.sv"))]
    code, log = run_testbench("illoc_sequence_tb", sources, tmp_path)
    assert code == 0, log
    assert "sequence test: pass" in log, log
