# lclayout environment tests

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_lclayout_tests_fail_without_environment(tmp_path):
    missing = tmp_path / "no_environment"
    print(f"running make lclayout-test with LCVENV={missing}")
    result = subprocess.run(["make", "--no-print-directory", "lclayout-test", f"LCVENV={missing}"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "is missing" in result.stdout + result.stderr


def test_project_folder_does_not_shadow_lclayout():
    print("checking that no project folder or module is named lclayout")
    assert not (ROOT / "lclayout").exists()
    assert not (ROOT / "lclayout.py").exists()
