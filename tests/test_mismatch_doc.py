"""Tests of the mismatch report's reading of the benches' print-out."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import mismatch  # noqa: E402

LOG = """corner tt, 6.4 GHz, schematic, 3 seeds
seed 1: 2 path decks
offset_before_ps = -1.250
iq_residue_ps = 0.120
spacing_error_ps = 0.800
seed 2: 2 path decks
offset_before_ps = 2.000
iq_residue_ps = 1.300
spacing_error_ps = 0.400
offset_before_ps = 0.500
iq_residue_ps = 0.050
spacing_error_ps = 3.100
ripple_move_ps = 0.040
cpu_minutes = 4.10
"""


def test_figures_are_read_in_seed_order():
    values = mismatch.per_seed(LOG, mismatch.FIGURES["trim"], 3)
    assert values["offset_before_ps"] == pytest.approx([-1.25, 2.0, 0.5])
    assert values["iq_residue_ps"] == pytest.approx([0.12, 1.3, 0.05])


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        mismatch.per_seed(LOG, mismatch.FIGURES["trim"], 4)
    with pytest.raises(ValueError):
        mismatch.per_seed(LOG.replace("= 1.300", "= nan1"), mismatch.FIGURES["trim"], 3)


def test_seeds_outside_a_limit_either_way():
    values = np.array([0.12, 1.3, 0.05, 1.01])
    assert mismatch.misses({"max": 1}, values) == [2, 4]
    assert mismatch.misses({"max": 1}, values[::-1]) == [1, 3]
    margins = np.array([25.0, 19.5, 30.0])
    assert mismatch.misses({"min": 20}, margins) == [2]
    assert mismatch.misses({"min": 20}, margins[::-1]) == [2]
    assert mismatch.misses({"stretch": True}, values) == []
    assert mismatch.misses(None, values) == []


def test_point_folders_name_corner_and_rate(tmp_path):
    for name in ("ss_hot_fin_4800000000.0", "tt_fin_6400000000.0"):
        (tmp_path / "trim" / name).mkdir(parents=True)
    found = mismatch.points(tmp_path, "trim")
    assert [(corner, fin) for corner, fin, _ in found] == [("ss_hot", 4.8e9), ("tt", 6.4e9)]
    (tmp_path / "trim" / "stray").mkdir()
    with pytest.raises(ValueError):
        mismatch.points(tmp_path, "trim")
    with pytest.raises(ValueError):
        mismatch.points(tmp_path, "path")


def test_patient_config_raises_only_the_patience(tmp_path):
    path = mismatch.patient_config(tmp_path, 9)
    text = path.read_text()
    original = (ROOT / "signoff" / "quadclk.toml").read_text()
    assert text.replace("patience = 9\n", "", 1) == original
    assert text.index("patience = 9") > text.index('include = "signoff/quadclk.limits.toml"')
