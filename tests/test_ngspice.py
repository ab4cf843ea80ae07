import os
import stat

import pytest

from simulation import ngspice
from simulation.ngspice import log_failure


def test_clean_log_passes():
    assert log_failure("Doing analysis at TEMP = 27\nNo. of Data Rows : 100\n") is None


def test_warned_singular_matrix_at_the_operating_point_passes():
    text = "Warning: singular matrix:  check nodes a and b\nNote: Starting dynamic gmin stepping\n"
    assert log_failure(text) is None


def test_unwarned_singular_matrix_fails():
    assert log_failure("doAnalyses: singular matrix\n") == "singular matrix"


def test_error_and_timestep_fail():
    assert log_failure("Error: no such vector cmp_i\n") == "Error:"
    assert log_failure("doAnalyses: TRAN:  Timestep too small; time = 1e-4\n") == "Timestep too small"


def fake_ngspice(tmp_path, monkeypatch, script):
    """A stand-in ngspice on PATH and a kit folder with its spiceinit."""
    tools = tmp_path / "bin"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    init = tmp_path / "kit" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    init.mkdir(parents=True)
    (init / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))


def test_clean_run_returns_its_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "result 0.32 $PDK"\n')
    monkeypatch.chdir(tmp_path)
    run = ngspice.run("title\n.end\n", "run", "delay")
    assert run.log == "result 0.32 ihp-sg13g2\n"
    assert (tmp_path / "run" / ".spiceinit").exists()
    assert (tmp_path / "run" / "delay.sp").read_text() == "title\n.end\n"


def test_error_on_either_stream_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Error: no such vector cmp_i" >&2\n')
    with pytest.raises(ngspice.SimulationError, match="delay.err"):
        ngspice.run("title\n.end\n", str(tmp_path / "run"), "delay")


def test_exit_status_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(ngspice.SimulationError, match="exited 1"):
        ngspice.run("title\n.end\n", str(tmp_path / "run"), "delay")


def test_own_failure_markers(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, 'echo "Note: Transient op started"\n')
    assert ngspice.run("title\n.end\n", str(tmp_path / "plain"), "deck").cpu_s >= 0
    with pytest.raises(ngspice.SimulationError, match="Transient op"):
        ngspice.run("title\n.end\n", str(tmp_path / "strict"), "deck",
                    lambda text: "Transient op" if "Transient op" in text else None)
