"""The runner's log check."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from harness import ngspice  # noqa: E402

DIVIDER = "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"


def test_a_clean_run_passes(tmp_path):
    log = ngspice.simulate(tmp_path, "clean", DIVIDER + ".control\nop\nprint v(b)\n.endc", [])
    assert "v(b) = 5.0" in log


def test_a_missing_vector_fails(tmp_path):
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "missing", DIVIDER + ".control\nop\nwrdata out.txt v(nothere)\n.endc", [])


def test_a_parse_error_fails(tmp_path):
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "garbled", DIVIDER + "r3 b\n.control\nop\n.endc", [])


def test_an_initial_condition_on_a_missing_node_fails(tmp_path):
    body = DIVIDER + "c1 b 0 1p\n.ic v(nothere)=0\n.control\ntran 1n 10n\n.endc"
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "badic", body, [])


# progress
RC = "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n"


def test_reference_values_are_read_across_carriage_returns_and_chunks(tmp_path):
    seen = []
    text = " Reference value :  1.0e-07\r Reference value :  2.5e-07\rdone\n"
    log, code = ngspice._watched(["printf", text], tmp_path, None, seen.append)
    assert code == 0 and log == text
    assert seen == [1.0e-07, 2.5e-07]


def test_a_watched_run_keeps_the_log_checks(tmp_path):
    log = ngspice.simulate(tmp_path, "watched", RC + ".control\ntran 10p 100n\nprint v(b)[0]\n.endc", [],
                           watch=lambda t: None)
    assert (tmp_path / "watched.log").read_text() == log
    with pytest.raises(ngspice.SimulationFailed):
        ngspice.simulate(tmp_path, "watched_bad", RC + ".control\ntran 10p 100n\nwrdata o.txt v(nothere)\n.endc",
                         [], watch=lambda t: None)


def test_the_transient_estimate_scales_the_time_spent(tmp_path, monkeypatch, capsys):
    now = [0.0]
    monkeypatch.setattr(ngspice.time, "monotonic", lambda: now[0])
    monkeypatch.setattr(ngspice, "STARTED", 0.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    watch = ngspice.Transient("loop", 2e-6, every=30.0)
    watch(0.1e-6)
    now[0] = 10.0
    watch(0.2e-6)
    assert not (tmp_path / "progress.log").exists()
    now[0] = 60.0
    watch(0.5e-6)
    line = (tmp_path / "progress.log").read_text()
    assert line == "[  1.0 min] loop: 0.500 of 2.000 us simulated in 1.0 min, about 3.0 min to go\n"
    assert line in capsys.readouterr().err


def test_a_watched_run_drops_only_the_silenced_reference_value(tmp_path):
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    (signoff / ".spiceinit").write_text("set num_threads=1\nset norefvalue\nset numdgt=10\n")
    env = ngspice._printing_time(tmp_path, {"SPICE_USERINIT_DIR": str(signoff)})
    assert env["SPICE_USERINIT_DIR"] != str(signoff)
    own = Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit"
    assert own.read_text() == "set num_threads=1\nset numdgt=10\n"
    assert (signoff / ".spiceinit").read_text().count("norefvalue") == 1
    assert ngspice._printing_time(tmp_path, {}) == {}


# shared decks
def shared_run(folder, name, include, value):
    folder.mkdir(parents=True, exist_ok=True)
    body = f'.include "{include}"\n' + RC.replace("1p", value) + f".control\ntran 10p 20n\nwrdata {name}.txt v(b)\n.endc"
    return ngspice.simulate(folder, name, body, [], shared=True)


@pytest.fixture
def decks_run(monkeypatch):
    """The ngspice batch runs that the runner starts."""
    runs = []
    real = ngspice.subprocess.run
    monkeypatch.setattr(ngspice.subprocess, "run", lambda command, **kw: runs.append(command) or real(command, **kw))
    return lambda: [command for command in runs if command[:2] == ["ngspice", "-b"]]


def test_a_shared_deck_runs_once_for_two_benches(tmp_path, monkeypatch, decks_run):
    include = tmp_path / "cells.spice"
    include.write_text("* the cells of bench one\nrx b 0 1meg\n")
    one, two = tmp_path / "spec" / "one" / "tt", tmp_path / "spec" / "two" / "tt"
    monkeypatch.setenv("SIGNOFF_DIR", str(one))
    shared_run(one, "rc", include, "1p")
    monkeypatch.setenv("SIGNOFF_DIR", str(two))
    log = shared_run(two, "rc", include, "1p")
    assert len(decks_run()) == 1
    assert (two / "rc.txt").read_text() == (one / "rc.txt").read_text()
    assert (two / "rc.log").read_text().startswith("shared deck: run in")
    assert log == (one / "rc.log").read_text()


def test_a_shared_deck_reruns_when_an_include_or_the_body_differs(tmp_path, monkeypatch, decks_run):
    include = tmp_path / "cells.spice"
    include.write_text("rx b 0 1meg\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "one" / "tt"))
    shared_run(tmp_path / "spec" / "one" / "tt", "rc", include, "1p")
    shared_run(tmp_path / "spec" / "two" / "tt", "rc", include, "2p")
    include.write_text("rx b 0 2meg\n")
    shared_run(tmp_path / "spec" / "three" / "tt", "rc", include, "1p")
    assert len(decks_run()) == 3


def test_a_deck_outside_a_signoff_run_is_not_shared(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "bench"))
    include = tmp_path / "cells.spice"
    include.write_text("rx b 0 1meg\n")
    shared_run(tmp_path / "bench", "rc", include, "1p")
    assert not list(tmp_path.rglob("shared_decks"))


def test_the_bench_is_read_from_the_run_folder(tmp_path, monkeypatch):
    for folder, bench in (("spec/loop/tt", "loop"), ("spec/duty/ff_sample_3", "duty")):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / folder))
        assert ngspice.bench_name() == bench
