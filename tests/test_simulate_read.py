# Stepped reads that fall back to the plain deck

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth import oscillator  # noqa: E402
from girth.spice import BenchError  # noqa: E402


def fake_simulate(failures):
    """simulate() that fails for the decks named in failures with their log text."""
    def simulate(deck, bench):
        if deck.stem in failures:
            deck.with_suffix(".log").write_text(failures[deck.stem])
            raise BenchError(f"ngspice failed on {deck.name}")
        return "period_us = 8.0\n"
    return simulate


def test_stepped_read_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({}))
    deck = tmp_path / "read.sp"
    assert oscillator.simulate_read(deck, "bench", lambda: pytest.fail("plain deck written")) == deck


def test_early_trip_reruns_plain(tmp_path, monkeypatch, capsys):
    text = f"error: an osc edge came more than 0.35 {oscillator.EARLY_EDGE}\n"
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({"read": text}))
    plain = tmp_path / "read_plain.sp"
    assert oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: plain) == plain
    assert "rerunning on the plain deck" in capsys.readouterr().out


def test_other_failure_reruns_plain(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({"read": "error: osc stopped after 3 edges\n"}))
    plain = tmp_path / "read_plain.sp"
    assert oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: plain) == plain
    assert "read failed (ngspice failed on read.sp), rerunning" in capsys.readouterr().out


def test_other_failure_with_plain_failure_raises(tmp_path, monkeypatch):
    failures = {"read": "error: osc stopped after 3 edges\n", "read_plain": "error: osc stopped after 3 edges\n"}
    monkeypatch.setattr(oscillator, "simulate", fake_simulate(failures))
    with pytest.raises(BenchError):
        oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: tmp_path / "read_plain.sp")


def test_plain_failure_raises(tmp_path, monkeypatch):
    text = f"error: {oscillator.EARLY_EDGE}\n"
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({"read": text, "read_plain": "error\n"}))
    with pytest.raises(BenchError):
        oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: tmp_path / "read_plain.sp")


def test_shared_include_written_once(tmp_path):
    from girth.spice import write_shared
    path = tmp_path / "girth_analog.spice"
    write_shared(path, "* one\n")
    stamp = path.stat().st_mtime_ns
    write_shared(path, "* one\n")
    assert path.stat().st_mtime_ns == stamp
    write_shared(path, "* two\n")
    assert path.read_text() == "* two\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["girth_analog.spice"]


@pytest.mark.parametrize("failure", ["error: the osc period moved by more than half, so an edge was missed",
                                     "error: osc stopped after 3 edges"])
def test_failure_after_past_stop_reruns_plain(tmp_path, monkeypatch, capsys, failure):
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({"read": failure + "\n"}))
    (tmp_path / "read.err").write_text(f"Warning: command 'stop' {oscillator.PAST_STOP}, ignored!\n")
    plain = tmp_path / "read_plain.sp"
    assert oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: plain) == plain
    assert "failed after a step passed a stop time" in capsys.readouterr().out


def test_missed_edge_without_past_stop_reruns_plain(tmp_path, monkeypatch, capsys):
    text = "error: the osc period moved by more than half, so an edge was missed\n"
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({"read": text}))
    (tmp_path / "read.err").write_text("Warning: some other note\n")
    plain = tmp_path / "read_plain.sp"
    assert oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: plain) == plain
    assert "read failed (" in capsys.readouterr().out


def test_plain_failure_after_past_stop_raises(tmp_path, monkeypatch):
    text = "error: osc stopped after 3 edges\n"
    monkeypatch.setattr(oscillator, "simulate", fake_simulate({"read": text, "read_plain": "error\n"}))
    (tmp_path / "read.err").write_text(f"{oscillator.PAST_STOP}\n")
    with pytest.raises(BenchError):
        oscillator.simulate_read(tmp_path / "read.sp", "bench", lambda: tmp_path / "read_plain.sp")
