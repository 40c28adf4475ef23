import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "test_times.py"

# a test that spends about 0.3 s of CPU in a child process, and one that spends none
BUSY = '''
import subprocess, sys
def test_{name}():
    subprocess.run([sys.executable, "-c", "import time\\nend = time.process_time() + 0.3\\nwhile time.process_time() < end: pass"], check=True)
'''
IDLE = '''
def test_{name}():
    assert True
'''


def run(tmp_path, first, second):
    (tmp_path / "test_cases.py").write_text(first.format(name="first") + second.format(name="second"))
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "test_cases.py"), "--top", "2"],
                          capture_output=True, text=True, cwd=tmp_path, timeout=120)


def rows_of(output):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in output.splitlines()
            if line.startswith("| test_cases.py")]


@pytest.mark.parametrize("first, second, dearest", [(BUSY, IDLE, "first"), (IDLE, BUSY, "second")])
def test_the_child_process_counts_and_the_dearest_comes_first(tmp_path, first, second, dearest):
    done = run(tmp_path, first, second)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = rows_of(done.stdout)
    assert [row[0] for row in rows][0] == f"test_cases.py::test_{dearest}"
    assert float(rows[0][2]) >= 0.25
    assert float(rows[1][2]) < 0.25


def test_a_failing_test_fails_the_measurement(tmp_path):
    done = run(tmp_path, IDLE, "\ndef test_{name}():\n    assert False\n")
    assert done.returncode == 1


def test_no_test_fails_the_measurement(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.py")], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert done.returncode != 0
