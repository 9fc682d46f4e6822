"""Transients and CPU time by kind of measurement"""

import os
import time
from contextlib import contextmanager
from pathlib import Path

# the kinds in the order the report lists them
KINDS = ("stored states", "evaluated states", "leakage", "side-state probes", "grid", "bend points", "other side states",
         "energy and pin capacitance", "setup", "hold", "recovery", "removal", "pulse widths")

# transients run outside any named part
OTHER = "other"

TICKS = os.sysconf("SC_CLK_TCK")


def process_seconds(pid: int) -> float:
    """User and system CPU seconds of a running process, from /proc"""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


class Profile:
    """Exclusive CPU seconds and transient counts of nested parts: a part
    entered inside another charges its own time, not its parent's"""

    def __init__(self):
        self.parts: dict[str, dict] = {}
        self.stack: list[str] = []
        self.pids: list[int] = []
        self.mark = self.seconds()

    def watch(self, pid: int):
        """Count the CPU time of a simulator process as well as this one's"""
        self.charge()
        self.pids.append(pid)
        self.mark = self.seconds()

    def forget(self, pid: int):
        self.charge()
        self.pids.remove(pid)
        self.mark = self.seconds()

    def seconds(self) -> float:
        return time.process_time() + sum(process_seconds(pid) for pid in self.pids)

    def entry(self, kind: str) -> dict:
        return self.parts.setdefault(kind, {"transients": 0, "cpu_s": 0.0})

    def charge(self):
        now = self.seconds()
        self.entry(self.stack[-1] if self.stack else OTHER)["cpu_s"] += now - self.mark
        self.mark = now

    def count(self, transients: int = 1):
        self.entry(self.stack[-1] if self.stack else OTHER)["transients"] += transients

    @contextmanager
    def part(self, kind: str):
        self.charge()
        self.stack.append(kind)
        self.entry(kind)
        try:
            yield
        finally:
            self.charge()
            self.stack.pop()

    def table(self) -> dict[str, dict]:
        """Every part with a transient or a tenth of a second, in report order"""
        self.charge()
        order = [kind for kind in KINDS if kind in self.parts] + sorted(set(self.parts) - set(KINDS))
        return {kind: {"transients": self.parts[kind]["transients"], "cpu_s": round(self.parts[kind]["cpu_s"], 2)}
                for kind in order if self.parts[kind]["transients"] or self.parts[kind]["cpu_s"] >= 0.1}
