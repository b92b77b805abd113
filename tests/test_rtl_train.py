import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def train(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "train.py"), str(folder)],
                          capture_output=True, text=True, cwd=ROOT)


def test_rtl_train_fails_without_parameters(tmp_path):
    result = train(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "trained.json").exists()


def test_rtl_train_fails_on_garbled_parameters(tmp_path):
    (tmp_path / "params.json").write_text('{"ui_ps": 62.5, "vref_v": ')
    result = train(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "trained.json").exists()


def test_rtl_train_reaches_ready_on_typical(tmp_path):
    (tmp_path / "params.json").write_text((ROOT / "model" / "params" / "typical.json").read_text())
    result = train(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    trained = json.loads((tmp_path / "trained.json").read_text())
    assert trained["state"] == "READY"
    assert len(trained["trims"]) == 4 and all(0 < trim < 63 for trim in trained["trims"])
    assert 0 <= trained["code"] < 64 and trained["words"] > 0
