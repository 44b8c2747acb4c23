"""Short runs of the real-number model through harness/model_run.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from harness import model_run  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = CASES / "model_params_tt.txt"
FIN = 6.4e9


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    model_run.compile_model(folder)
    return folder


def edited(tmp_path, name, change):
    """The tt file with one line changed: change maps a line to its replacement (None drops it)."""
    lines = []
    for line in TT.read_text().splitlines():
        new = change(line)
        if new is not None:
            lines.append(new)
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def quiet(tmp_path):
    return edited(tmp_path, "quiet.txt",
                  lambda line: "cmp_noise_mv 0" if line.startswith("cmp_noise_mv") else line)


def test_known_answer(model, tmp_path):
    """Lock codes and reset time worked out by hand from the tt file, comparators noiseless.

    DCC: the auto-zero leaves trim -3 against the 3 mV offset. The detector reads
    9 mV/ps x (1.5 ps + 0.25 ps x code) + 1 mV offset + 0.5 mV ripple, which is
    1.5 mV at code -6 and 3.75 mV at -5, so a search from 0 stops at -6, the first
    code inside the 2 mV dead band. There ckt's high time is exactly half a period.
    QEC: the I-to-Q error is then 0.6 ps of split skew + 0.3 ps x code, zero at -2
    (-2.1 with the ripple), and the band reaches about 1.5 codes either side.
    Reset, with pairs of four cycles: wait 8 and the synchronisers 2, auto-zero 5 to 7
    (trims -3 and +4, each with its reversal), settle 4, DCC search 6 pairs of steps
    and 4 quiet pairs (40), the DCC's weighing with the code at -10, on its trim's
    side, where the probe walks 4 codes of 2.25 trim steps from the null and sees
    its reversal (9 pairs, 36), the probe again at -6 (3 pairs, 12), QEC search 2
    code and 2 trim pairs and 4 quiet pairs (24 to 32, up to 8 more with a
    reversal), the QEC's weighing with the code 4 nearer 0, where one probe walks 4
    codes of 2.7 trim steps and the signal left at the search's code (10 to 12
    pairs, 40 to 48), the offset measurement 12 to 20, and 16 cycles to locked:
    208 +- 16.
    """
    result = model_run.reset_run(model, quiet(tmp_path), FIN, 0.5, {}, 1, 2000)
    assert result["assert_failures"] == 0
    assert not result["cal_fail"] and not result["lol"]
    assert 192 <= result["reset_cycles"] <= 224, result
    rows = model_run.read_table(model / "ctl_log.txt")
    assert rows[-1]["dcc_code"] == -6
    assert -3 <= rows[-1]["qec_code"] <= -1
    assert rows[-1]["dcc_trim"] in (-5, -1)


def test_preset_run_holds_and_refreshes(model, tmp_path):
    """From the lock codes of the known answer the I-to-Q error is exactly 0, and the
    first QEC offset refresh comes 256 cycles after release with the codes held."""
    preset = {"dcc_code": -6, "qec_code": -2, "dcc_trim": -3, "qec_trim": 6,
              "dcc_det_mv": 1.5, "qec_det_mv": -2.0}
    rows = model_run.preset_run(model, quiet(tmp_path), FIN, preset, 300)
    assert len(rows) == 300
    assert [row[0] for row in rows] == list(range(300))
    assert all(row[1:3] == (-6, -2) for row in rows)
    assert all(abs(row[3]) < 1e-9 for row in rows)

    # the logic leaves reset at the second ctl_clk edge, row 1
    control = model_run.read_table(model / "ctl_log.txt")
    state = [int(row["state"]) for row in control]
    measuring = [k for k, value in enumerate(state) if value == 7]
    assert set(state) <= {5, 7}
    assert 256 <= measuring[0] - 1 <= 260
    assert measuring[-1] - measuring[0] == len(measuring) - 1 < 20
    assert all(row["locked"] for row in control[20:]) and not any(row["lol"] for row in control)


def test_static_signals_by_hand(model):
    """At the known answer's lock codes the DCC comparator would read 1.5 mV and the
    QEC one the 0.2 mV static term alone. A Q-path skew of 0.1 ps adds 9 mV/ps x 0.1 ps
    to the QEC reading, and input duty 0.501 adds 9 mV/ps x 0.001 x 156.25 ps to the
    DCC reading."""
    preset = {"dcc_code": -6, "qec_code": -2, "dcc_trim": -3, "qec_trim": 6}
    dcc_mv, qec_mv = model_run.static_signals(model, TT, FIN, preset)
    assert dcc_mv == pytest.approx(1.5, abs=1e-3)
    assert qec_mv == pytest.approx(0.2, abs=1e-3)
    _, skewed = model_run.static_signals(model, TT, FIN, preset, q_skew_ps=0.1)
    assert skewed - qec_mv == pytest.approx(0.9, abs=1e-3)
    wider, _ = model_run.static_signals(model, TT, FIN, preset, duty=0.501)
    assert wider - dcc_mv == pytest.approx(9.0 * 0.001 * 156.25, abs=1e-3)


def test_static_signals_need_the_preset_codes(model):
    """A preset code beyond the code range is not what the first row holds, so the
    reading is refused."""
    with pytest.raises(model_run.ModelError):
        model_run.static_signals(model, TT, FIN, {"dcc_code": 70, "qec_code": 0})


def test_preset_run_settles(model):
    """Two codes off on each loop, the model steps back within a few cycles."""
    preset = {"dcc_code": -4, "qec_code": 0, "dcc_trim": -3, "qec_trim": 6}
    rows = model_run.preset_run(model, TT, FIN, preset, 20)
    assert rows[0][1:3] == (-4, 0)
    assert rows[-1][1] == -6 and -3 <= rows[-1][2] <= -1
    assert abs(rows[-1][3]) < 0.45
    assert rows[0][3] == pytest.approx(1.1, abs=1e-9)


def test_out_of_range_raises_cal_fail(model):
    """80 mV of DCC comparator offset is beyond the 63 steps of 1 mV of trim."""
    result = model_run.reset_run(model, TT, FIN, 0.5, {"dcc_cmp": 80.0}, 1, 2000)
    assert result["cal_fail"] and result["reset_cycles"] is None
    control = model_run.read_table(model / "ctl_log.txt")
    assert control[-1]["dcc_trim"] == -63 and control[-1]["state"] == 6


def test_missing_parameter_file_fails(model, tmp_path):
    with pytest.raises(model_run.ModelError, match="parameter file error|failed"):
        model_run.reset_run(model, tmp_path / "none.txt", FIN, 0.5, {}, 1, 100)


def test_garbled_parameter_file_fails(model):
    with pytest.raises(model_run.ModelError, match="split_skew_ps"):
        model_run.reset_run(model, CASES / "model_params_garbled.txt", FIN, 0.5, {}, 1, 100)


@pytest.mark.parametrize("name, change", [
    ("missing", lambda line: None if line.startswith("duty_gain") else line),
    ("unknown", lambda line: line.replace("duty_gain", "duty_gian")),
    ("short", lambda line: "path_fall_ps 60 60 60" if line.startswith("path_fall_ps") else line),
    ("long", lambda line: "vdd_mv 700 700" if line.startswith("vdd_mv") else line),
    ("twice", lambda line: line + "\nsplit_skew_ps 0.6" if line.startswith("split_") else line),
])
def test_bad_entry_fails(model, tmp_path, name, change):
    with pytest.raises(model_run.ModelError):
        model_run.reset_run(model, edited(tmp_path, f"{name}.txt", change), FIN, 0.5, {}, 1, 100)


def test_detector_sign_assertion(model, tmp_path):
    """A detector gain of the wrong sign is counted by the detector's assertion."""
    params = edited(tmp_path, "sign.txt",
                    lambda line: "dcc_det_gain -9.0" if line.startswith("dcc_det_gain") else line)
    result = model_run.reset_run(model, params, FIN, 0.5, {}, 1, 200)
    assert result["assert_failures"] > 0


def test_phase_order_assertion(model, tmp_path):
    """A Q path 100 ps slower puts Q after Ib, which the phase path's assertion counts."""
    params = edited(tmp_path, "order.txt",
                    lambda line: "path_rise_ps 60 160 60 60" if line.startswith("path_rise") else line)
    result = model_run.reset_run(model, params, FIN, 0.5, {}, 1, 30)
    assert result["assert_failures"] > 0


def test_unknown_offset_name_fails(model):
    with pytest.raises(model_run.ModelError, match="unknown offsets"):
        model_run.reset_run(model, TT, FIN, 0.5, {"dcc_comp": 1.0}, 1, 100)


def test_rate_and_duty_from_the_run(model):
    """At 4.8 GHz and 45 % input duty the loops still lock well inside 2,000 cycles."""
    result = model_run.reset_run(model, TT, 4.8e9, 0.45, {"dcc_cmp": -20.0, "qec_det": 15.0},
                                 3, 2000)
    assert result["reset_cycles"] is not None and result["reset_cycles"] < 400
    assert result["assert_failures"] == 0 and not result["cal_fail"]


def test_code_weight_as_the_weighing_leaves_it():
    """One code's signal in eighths of a trim step: 3.3 mV a code over 1.32 mV steps is
    2.5 steps, 20 eighths; the sign of the slope does not matter, a bad step fails."""
    sys.path.insert(0, str(ROOT))
    from harness import loop, ngspice
    assert loop.code_weight(3.3, 1.32) == 20
    assert loop.code_weight(-3.3, 1.32) == 20
    assert loop.code_weight(1.32, 3.3) == 3
    assert loop.code_weight(300.0, 1.0) == 255
    for step in (0.0, -1.0, float("nan")):
        with pytest.raises(ngspice.BenchError):
            loop.code_weight(3.3, step)
    with pytest.raises(ngspice.BenchError):
        loop.code_weight(float("nan"), 1.32)
