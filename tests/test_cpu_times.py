# ============================================================================
# test_cpu_times.py: bench CPU times from ngspice logs
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import cpu_times  # noqa: E402


def log(root, path, text, command="cd run && stdbuf -oL ngspice -b run.sp"):
    target = root / path / "run.log"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    (root / path / "run.log.cmd").write_text(command + "\n")


def test_sums_per_bench(tmp_path):
    log(tmp_path, "wurfold/spec/stage/tt", "x\nngspice_cpu_seconds 21\n")
    log(tmp_path, "wurfold/spec/stage/ss_cold", "ngspice_cpu_seconds 30\n")
    log(tmp_path, "wurfold/spec/gain/tt", "ngspice_cpu_seconds 2\n")
    table = cpu_times.collect(tmp_path)
    assert {bench: sorted(values) for bench, values in table.items()} == {
        "wurfold: stage": [21, 30], "wurfold: gain": [2]}


def test_unfinished_run_is_counted_apart(tmp_path, capsys):
    log(tmp_path, "spec/psrr/tt_sample_1", "Error: timestep too small\n")
    log(tmp_path, "spec/psrr/tt_sample_2", "ngspice_cpu_seconds 3\n")
    cpu_times.report(cpu_times.collect(tmp_path))
    output = capsys.readouterr().out
    assert "1 runs stopped before recording" in output


@pytest.mark.parametrize("text", ["ngspice_cpu_seconds unknown\n",
                                  "ngspice_cpu_seconds 1:02\n",
                                  "ngspice_cpu_seconds\n"])
def test_garbled_line_fails(tmp_path, text):
    log(tmp_path, "spec/gain/tt", text)
    with pytest.raises(cpu_times.RecordError):
        cpu_times.collect(tmp_path)


def test_signoff_logs_are_not_simulations(tmp_path):
    log(tmp_path, "faults/weak_startup", "FAIL spec\n",
        command="cd copy && signoff run signoff/wurfold.toml --only =spec")
    log(tmp_path, "faults/weak_startup/run/spec/startup/tt", "ngspice_cpu_seconds 70\n")
    table = cpu_times.collect(tmp_path)
    assert table == {"faults/weak_startup/run: startup": [70]}


def test_log_without_command_fails(tmp_path):
    log(tmp_path, "spec/gain/tt", "ngspice_cpu_seconds 2\n")
    (tmp_path / "spec/gain/tt/run.log.cmd").unlink()
    with pytest.raises(cpu_times.RecordError, match="no command file"):
        cpu_times.collect(tmp_path)


def test_no_logs_fail(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "cpu_times.py"),
                             str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode != 0
