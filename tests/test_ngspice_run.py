"""run_ngspice must fail on an error that ngspice reports but survives."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_a_control_block_syntax_error_fails_the_run(tmp_path):
    text = (CASES / "ngspice_eq_vector.sp").read_text()
    with pytest.raises(loop.BenchError):
        loop.run_ngspice(tmp_path, "eq.sp", text, "case_done")
    body, _ = loop.run_ngspice(tmp_path, "plain.sp", text.replace(" v(eq)", ""), "case_done")
    assert "case_done" in body and (tmp_path / "out.txt").exists()
