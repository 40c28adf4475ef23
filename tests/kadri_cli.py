import subprocess
import sys


def run_kadri(*arguments, env=None):
    """The kadri command line in a process of its own."""
    return subprocess.run([sys.executable, "-m", "kadri.cli", *arguments], capture_output=True, text=True,
                          env=env, timeout=300)
