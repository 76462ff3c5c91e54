# Model bin check

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from girth import modelbins  # noqa: E402
from girth.modelbins import ModelBinError, check, collect  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLISTS = sorted((ROOT / "build" / "netlist").glob("*.spice"))
COMBINED = {"combined": modelbins.LIBRARIES["combined"]}


# collector
def test_collects_known_sizes():
    assert collect([CASES / "modelbins_known.spice"]) == [
        ("sky130_fd_pr__nfet_01v8", 0.75, 16.0, 1),
        ("sky130_fd_pr__pfet_01v8", 8.0, 20.0, 2),
        ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 1.0, 1),
    ]


@pytest.mark.parametrize("name", ["modelbins_garbled.spice", "modelbins_stray.spice"])
def test_unreadable_line_fails(name):
    with pytest.raises(ModelBinError, match=name):
        collect([CASES / name])


def test_missing_netlists_fail(tmp_path):
    with pytest.raises(ModelBinError):
        collect([])
    with pytest.raises(ModelBinError, match="missing"):
        collect([tmp_path / "ota.spice"])


# what stops the check from running
def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ModelBinError, match="ngspice"):
        check(collect([CASES / "modelbins_known.spice"]), tmp_path)


def test_missing_corner_section_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    with pytest.raises(ModelBinError, match="no section ss"):
        check(collect([CASES / "modelbins_known.spice"]), tmp_path, corners=("tt", "ss"),
              libraries={"nokit": "modelbins_nokit/sky130.lib.spice"})


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ModelBinError, match="missing"):
        check(collect([CASES / "modelbins_known.spice"]), tmp_path)


# the model check itself
def test_refused_size_is_reported(tmp_path, capsys):
    refusals = check(collect([CASES / "modelbins_refused.spice"]), tmp_path, corners=("ss",), libraries=COMBINED)
    size = ("sky130_fd_pr__pfet_01v8", 1.0, 20.0, 1)
    assert list(refusals) == [("combined", "ss")]
    assert "Pclm" in refusals[("combined", "ss")][size]
    assert "refused pfet_01v8 W 1 L 20 nf 1" in capsys.readouterr().out


def test_netlists_pass_every_corner(tmp_path):
    assert NETLISTS, "no netlists in build/netlist; run make netlist"
    refusals = check(collect(NETLISTS), tmp_path)
    assert not refusals, "\n".join(modelbins.report(refusals))
