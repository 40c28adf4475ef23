"""Wall and CPU time of every test, the simulators it starts included, and the dearest ones.

    taskset -c 0,1 build/venv/bin/python doc/test_times.py tests --top 20

CPU time is the test process's own time and that of every child it has waited for, between
the start of a test's setup and the end of its teardown, so a module fixture counts against
the first test that uses it, as pytest's --durations has it.
"""

import argparse
import resource
import sys
import time

import pytest


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class Clock:
    def __init__(self):
        self.rows = {}          # test id -> (wall, cpu)

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_protocol(self, item, nextitem):
        wall, cpu = time.monotonic(), cpu_seconds()
        yield
        self.rows[item.nodeid] = (time.monotonic() - wall, cpu_seconds() - cpu)


def dearest(rows, top):
    """The top rows by CPU time, dearest first; equal CPU times keep the order of the run."""
    ranked = sorted(rows.items(), key=lambda row: -row[1][1])
    return ranked[:top]


def table(rows, top):
    lines = ["| Test | Wall (s) | CPU (s) |", "|---|---|---|"]
    lines += [f"| {name} | {wall:.1f} | {cpu:.1f} |" for name, (wall, cpu) in dearest(rows, top)]
    total_wall = sum(wall for wall, _ in rows.values())
    total_cpu = sum(cpu for _, cpu in rows.values())
    lines += ["", f"{len(rows)} tests: {total_wall:.0f} s of wall time and {total_cpu / 60:.1f} CPU-minutes."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/test_times.py")
    parser.add_argument("tests", nargs="+", help="test files or folders, as pytest takes them")
    parser.add_argument("--top", type=int, default=20)
    args = parser.parse_args(argv)
    if args.top < 1:
        parser.error("--top must be 1 or more")
    clock = Clock()
    status = pytest.main(["-q", "-p", "no:cacheprovider", *args.tests], plugins=[clock])
    if not clock.rows:
        print("test_times: no test ran", file=sys.stderr)
        return 2
    print(table(clock.rows, args.top))
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
