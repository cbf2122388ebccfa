import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / ".ci" / "check"


def run_check(pdk_root):
    environ = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    if pdk_root is not None:
        environ["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["bash", str(CHECK)], env=environ, capture_output=True, text=True, timeout=60,
                          stdin=subprocess.DEVNULL)


def test_run_calls_the_check():
    # the tests below run .ci/check alone, so .ci/run must call that script and keep no copy of its lines
    assert "bash .ci/check || exit 1" in (ROOT / ".ci" / "run").read_text()


@pytest.mark.parametrize("pdk_root", [None, ""])
def test_pdk_root_unset_names_the_kit(pdk_root):
    result = run_check(pdk_root)
    assert result.returncode != 0
    assert "unbound variable" not in result.stderr
    assert "ci: PDK_ROOT is not set, so kit ihp-sg13g2 cannot be found" in result.stdout, result.stderr


def test_pdk_root_without_the_kit(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode != 0
    assert f"ci: no ihp-sg13g2 kit under PDK_ROOT={tmp_path}" in result.stdout, result.stderr


def test_pdk_root_with_the_kit(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout == ""
