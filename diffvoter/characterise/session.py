"""ngspice session in pipe mode"""

import os
import queue
import re
import shutil
import subprocess
import threading
from pathlib import Path

from diffvoter.characterise.measure import MeasurementError

# a hung simulator is a failure, never a pass
BATCH_TIMEOUT_S = 600

ERROR = re.compile(r"^(?:error\b|.*\berror:|.*no such command|.*timestep too small|.*simulation\(s\) aborted"
                   r"|.*simulation interrupted due to error|.*too few parameters for subcircuit"
                   r"|.*singular matrix|.*could not find a valid modelname|.*unknown (?:subckt|model))",
                   re.IGNORECASE)
VALUE = re.compile(r"^\s*([\w().#@\[\]:]+)\s*=\s*(\S+)\s*$")


# a singular matrix in an operating point that gmin or source stepping then
# solves is only a warning
RECOVERED = re.compile(r"^(?:Note: )?.*(?:gmin|source) stepping completed", re.IGNORECASE)


def problems(lines: list[str]) -> list[str]:
    """Error lines of one batch"""
    found = []
    for index, line in enumerate(lines):
        text = line.split("->")[-1].strip()
        if not ERROR.match(text):
            continue
        if "singular matrix" in text.lower() and text.lower().startswith("warning"):
            rest = lines[index + 1:]
            ended = next((k for k, later in enumerate(rest) if "singular matrix" in later.lower()
                          or later.startswith("ngspice ")), len(rest))
            if any(RECOVERED.match(later.strip()) for later in rest[:ended]):
                continue
        found.append(text)
    return found


class SpiceError(RuntimeError):
    """ngspice failed, or said something that cannot be read"""


def spiceinit(pdk_root: Path) -> str:
    """The kit's .spiceinit with one thread and full precision"""
    kit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SpiceError(f"{kit}: the kit's .spiceinit is missing")
    return kit.read_text() + "\nset num_threads=1\nset numdgt=10\nset ng_nomodcheck\n"


class Session:
    """One ngspice process that keeps its circuit and models between runs"""

    def __init__(self, deck: str, folder: Path, pdk_root: Path, profile=None):
        self.folder = folder
        self.profile = profile
        folder.mkdir(parents=True, exist_ok=True)
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on the PATH")
        (folder / ".spiceinit").write_text(spiceinit(pdk_root))
        (folder / "cell.sp").write_text(deck)
        self.log = open(folder / "ngspice.log", "w")
        environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "cell.sp"], cwd=folder, env=environment, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        if profile is not None:
            profile.watch(self.process.pid)
        # read on a thread, because select() does not see lines already buffered
        self.lines: queue.Queue = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        self.batches = 0
        try:
            self.run(["set wr_singlescale", "set wr_vecnames"])
        except SpiceError:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def run(self, commands: list[str]) -> list[str]:
        """Send commands and return what ngspice printed; any error fails"""
        self.batches += 1
        marker = f"@@batch{self.batches}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice has exited; see {self.folder / 'ngspice.log'}") from None
        lines = []
        while True:
            try:
                line = self.lines.get(timeout=BATCH_TIMEOUT_S)
            except queue.Empty:
                self.process.kill()
                raise SpiceError(f"ngspice gave no answer in {BATCH_TIMEOUT_S} s") from None
            if line is None:
                raise SpiceError(f"ngspice exited during: {'; '.join(commands)[:200]}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        errors = problems(lines)
        if errors:
            raise SpiceError("; ".join(errors[:3]))
        return lines

    def values(self, commands: list[str], names: list[str]) -> dict[str, float]:
        """Run commands ending in print and read name = value lines"""
        found = {}
        for line in self.run(commands):
            match = VALUE.match(line)
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise SpiceError(f"cannot read {line.strip()!r}") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise SpiceError(f"ngspice printed no value for {', '.join(missing)}")
        return found

    def close(self):
        if self.profile is not None and self.process.pid in self.profile.pids:
            self.profile.forget(self.process.pid)
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def nodesets(text: str, card: str = ".nodeset", outputs: tuple[str, ...] = ()) -> list[str]:
    """.nodeset (or .ic) lines from a wrnodev file for the nodes inside the
    cell and the named outputs, which no source drives"""
    found = re.findall(r"^\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    kept = {pin.lower() for pin in outputs}
    lines = []
    for node, volts in found:
        if not (node.startswith("xdut.") or node in kept):
            continue
        try:
            lines.append(f"{card} v({node})={float(volts):.6g}")
        except ValueError:
            raise MeasurementError(f"cannot read the node voltage {volts!r} of {node}") from None
    return lines


def circuit_numbers(lines: list[str], titles: dict) -> dict:
    """ngspice's number for each circuit title, from the listing of setcirc,
    which gives the titles in lower case"""
    found = {}
    for line in lines:
        match = re.match(r"^\s*(?:Current\s+)?(\d+)\s+(.*?)\s*$", line)
        if match:
            for level, title in titles.items():
                if match.group(2).lower() == title.lower():
                    found[level] = int(match.group(1))
    missing = [title for level, title in titles.items() if level not in found]
    if missing:
        raise SpiceError(f"ngspice lists no circuit {missing[0]!r}")
    return found


def recorded(path: Path, card: str, outputs: tuple[str, ...] = ()) -> list[str]:
    """The card lines of a wrnodev file, which must name a node of the cell"""
    if not path.is_file():
        raise MeasurementError("ngspice wrote no node voltages")
    lines = nodesets(path.read_text(), card, outputs)
    if len(lines) <= len(outputs):
        raise MeasurementError("the node voltages name no node of the cell")
    return lines


def load_copies(session: Session, deck: str, copies: dict, own) -> dict:
    """Write the deck once for each copy, with the copy's name added to its
    title and the copy's lines before .end, load them all and select the
    deck's own circuit again; returns ngspice's number of each copy, and of
    the deck's own circuit under own. Sourcing a deck makes it the current
    circuit, so every copy is written before any is sourced."""
    lines = deck.splitlines()
    end = lines.index(".end")
    titles = {own: lines[0]}
    for key, (name, extra) in copies.items():
        titles[key] = f"{lines[0]} {name}"
        (session.folder / f"{name}.sp").write_text("\n".join([titles[key]] + lines[1:end] + extra + lines[end:]) + "\n")
    session.run([f"source {name}.sp" for name, _ in copies.values()])
    numbers = circuit_numbers(session.run(["setcirc"]), titles)
    session.run([f"setcirc {numbers[own]}"])
    return numbers
