import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, *plusargs):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "reset" / "run.py"), *plusargs],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/local/bin:/usr/bin:/bin"})


def test_rtl_reset_counts_a_planted_unknown(tmp_path):
    result = run(tmp_path, "+runs=1", "+plant_unknown")
    assert result.returncode == 0, result.stdout
    # one X bit, checked once after release and once after the lanes run
    assert "unknown_outputs = 2" in result.stdout.splitlines()


def test_rtl_reset_fails_without_its_line(tmp_path):
    result = run(tmp_path, "+runs=33")
    assert result.returncode != 0
