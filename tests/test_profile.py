"""Transients and CPU time by part"""

import os
import subprocess
import sys

import pytest

from diffvoter.characterise.profile import OTHER, Profile


def busy(seconds):
    """Spend CPU time in this process"""
    import time
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


def test_nested_parts_charge_their_own_time():
    print("spending time in a part and in a part inside it")
    profile = Profile()
    with profile.part("grid"):
        profile.count()
        busy(0.2)
        with profile.part("bend points"):
            profile.count(2)
            busy(0.3)
    profile.count()
    table = profile.table()
    assert table["grid"]["transients"] == 1 and table["bend points"]["transients"] == 2
    assert table[OTHER]["transients"] == 1
    assert 0.15 <= table["grid"]["cpu_s"] <= 0.3
    assert 0.25 <= table["bend points"]["cpu_s"] <= 0.4
    # report order follows the kinds, not the order of entry
    assert list(table)[:2] == ["grid", "bend points"]


def test_simulator_time_is_counted():
    print("watching a child process that spends half a second")
    profile = Profile()
    child = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.5\n"
                              "while time.process_time() < end: pass\nimport sys\nsys.stdin.read()"],
                             stdin=subprocess.PIPE, text=True)
    try:
        profile.watch(child.pid)
        with profile.part("setup"):
            import time
            time.sleep(1.0)
            profile.forget(child.pid)
    finally:
        child.communicate("")
    assert 0.3 <= profile.table()["setup"]["cpu_s"] <= 0.8


def test_unreadable_process_fails():
    print("watching a process that does not exist")
    profile = Profile()
    with pytest.raises(OSError):
        profile.watch(2 ** 22 + os.getpid())
