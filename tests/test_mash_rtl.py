"""The modulator in Icarus against model.mash, bit for bit, phase one edge behind the modulus."""

import subprocess
from pathlib import Path

from benches import frac as frac_bench
from harness import fractional
from model import mash

ROOT = Path(__file__).resolve().parent.parent

WORDS = [(11, 0x8000), (7, 0xFFFF), (11, 0xFFFF), (8, 0x0001), (12, 0x1999), (8, 0xFD71),
         (10, 0x5555), (14, 0x0000), (9, 0x3333), (13, 0xE666)]
CYCLES = 3000


def test_words_match_model(tmp_path):
    assert all(mash.allowed(*word) for word in WORDS)
    found = frac_bench.rtl_records(tmp_path, WORDS, CYCLES)
    for n_int, fraction, pairs in found:
        assert fractional.mismatches(pairs, n_int, fraction, CYCLES) == 0, (n_int, fraction)


def test_register_refuses_what_the_model_refuses(tmp_path):
    """Each word written to the logic's register: taken exactly when mash.allowed takes it, and a
    refused word leaves the word in force to read back."""
    rtl = ROOT / "rtl"
    image = tmp_path / "word.vvp"
    sources = [ROOT / "tests" / "rtl" / "illoc_word_tb.sv", *sorted(rtl.glob("illoc_*.sv"))]
    subprocess.run(["iverilog", "-g2012", f"-I{rtl}", "-s", "illoc_word_tb", "-o", str(image), *map(str, sources)],
                   check=True, cwd=tmp_path, timeout=120)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path,
                          timeout=300, check=True)
    assert "word test: done" in done.stdout, done.stdout[-2000:]
    in_force = (12, 0)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("word ") and "refused" in line]
    assert len(lines) == 16 * 12
    for _, n_int, fraction, _, refused, _, read_int, read_fraction in lines:
        word = (int(n_int), int(fraction))
        if mash.allowed(*word):
            in_force = word
        assert int(refused) == (not mash.allowed(*word)), word
        assert (int(read_int), int(read_fraction)) == in_force, word
