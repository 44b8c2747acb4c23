"""The ngspice runner: errors that ngspice survives, and the run folder's .spiceinit."""

import os
import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harness import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_a_control_block_syntax_error_fails_the_run(tmp_path):
    text = (CASES / "ngspice_eq_vector.sp").read_text()
    with pytest.raises(ngspice.BenchError):
        ngspice.run(tmp_path, "eq.sp", text, "case_done")
    body, _ = ngspice.run(tmp_path, "plain.sp", text.replace(" v(eq)", ""), "case_done")
    assert "case_done" in body and (tmp_path / "out.txt").exists()


def test_spiceinit_is_written_once(tmp_path):
    ngspice.spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    text = path.read_text()
    assert "set num_threads=1" in text and "bsimcmg.osdi" in text
    stamp = path.stat()
    ngspice.spiceinit(tmp_path)
    again = path.stat()
    assert (again.st_ino, again.st_mtime_ns, again.st_size) == (stamp.st_ino, stamp.st_mtime_ns, stamp.st_size)
    assert path.read_text() == text
    assert [entry.name for entry in tmp_path.iterdir()] == [".spiceinit"]


def test_spiceinit_goes_in_by_rename(tmp_path, monkeypatch):
    renames = []
    real_replace = os.replace

    def replace(source, target):
        # the file is complete before it takes its name
        assert Path(source).read_text().startswith("set num_threads=1")
        renames.append(Path(target).name)
        real_replace(source, target)

    monkeypatch.setattr(ngspice.os, "replace", replace)
    ngspice.spiceinit(tmp_path)
    assert renames == [".spiceinit"]


def test_spiceinit_never_reads_empty_while_others_start(tmp_path):
    seen = []

    def reader():
        for _ in range(2000):
            path = tmp_path / ".spiceinit"
            if path.exists():
                seen.append(path.read_text())

    readers = [threading.Thread(target=reader) for _ in range(2)]
    for thread in readers:
        thread.start()
    writers = [threading.Thread(target=ngspice.spiceinit, args=(tmp_path,)) for _ in range(8)]
    for thread in writers:
        thread.start()
    for thread in writers + readers:
        thread.join()
    assert seen and all(text.startswith("set num_threads=1") for text in seen)


def test_spiceinit_refuses_other_settings(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=8\n")
    with pytest.raises(ngspice.BenchError):
        ngspice.spiceinit(tmp_path)


def test_a_run_writes_the_spiceinit_first(tmp_path):
    text = (CASES / "ngspice_eq_vector.sp").read_text().replace(" v(eq)", "")
    ngspice.run(tmp_path, "plain.sp", text, "case_done")
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")
