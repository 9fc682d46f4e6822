"""SET filter pulse rejection"""

import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from diffvoter.characterise.cell import CharacteriseError, corners, subckt_ports
from diffvoter.characterise.measure import MeasurementError, read_table
from diffvoter.characterise.search import SearchError
from diffvoter.characterise.session import Session, SpiceError

PORTS = {"A", "Y", "VDD", "VSS"}

# Both edges get the same stimulus and load. The width of a pulse is taken
# between the 50% points of its straight ramps, which last RAMP_PS each. A
# run goes on for AFTER_PS past the pulse, so that a passed pulse has shown
# and Y is back on its rail.
RAMP_PS = 20.0
LOAD_FF = 10.0
START_PS = 200.0
AFTER_PS = 3000.0

# A largest time step of 2 ps gave the same widths at three times the run time.
STEP_PS = 10.0

# Y within this share of VDD of the rail it rests on has rejected the pulse
RAIL_SHARE = 0.1

# bisection bounds and steps
SHORTEST_PS = 25.0
LONGEST_PS = 1500.0
BISECTIONS = 10

# The swing of this pulse at Y is reported. It counts the overshoot past the
# far rail, so a full swing reads a few percent over 1.
SWING_PS = 1000.0

OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"

SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER",
                 "SIGNOFF_TEMP")


class RejectionError(RuntimeError):
    """A filter or a setting that the bench cannot run with"""


@dataclass(frozen=True)
class Pulse:
    """One pulse on A: its width, and how far Y left its rail as a share of VDD"""
    high: bool
    width_ps: float
    swing: float

    @property
    def rejected(self) -> bool:
        return self.swing <= RAIL_SHARE


def widest_rejected(rejected, shortest: float, longest: float, steps: int = BISECTIONS) -> tuple[float, float]:
    """Widest rejected width and the narrowest passed one, one resolution
    apart, for a judge rejected(width) that rejects below an edge"""
    low_rejected, high_rejected = rejected(shortest), rejected(longest)
    wrong = []
    if not low_rejected:
        wrong.append(f"the lower bound {shortest:g} ps is not rejected")
    if high_rejected:
        wrong.append(f"the upper bound {longest:g} ps is rejected")
    if wrong:
        raise SearchError(f"the bounds do not bracket the edge: {' and '.join(wrong)}")

    low, high = shortest, longest
    for _ in range(steps):
        middle = (low + high) / 2
        if rejected(middle):
            low = middle
        else:
            high = middle
    return low, high


def swing(table: dict, high: bool, vdd: float, start_ps: float, stop_ps: float) -> float:
    """How far Y left its resting rail after the pulse started, as a share of
    VDD; a waveform that cannot show this fails"""
    time_ps = table["time"] * 1e12
    source, output = table["v(a)"], table["v(y)"]
    rest, peak = (0.0, vdd) if high else (vdd, 0.0)

    # check the run and the stimulus
    if time_ps[-1] < stop_ps * (1 - 1e-6):
        raise MeasurementError(f"the run ends at {time_ps[-1]:.6g} ps, before its stop at {stop_ps:.6g} ps")
    if np.max(np.abs(source - rest)) < (1 - RAIL_SHARE) * vdd or abs(source[-1] - rest) > RAIL_SHARE * vdd:
        raise MeasurementError(f"A does not pulse from {rest:g} V to {peak:g} V and back")

    # check that Y rests on its rail before and after
    if abs(output[0] - rest) > RAIL_SHARE * vdd:
        raise MeasurementError(f"Y starts at {output[0]:.4g} V, away from its resting rail at {rest:g} V")
    if abs(output[-1] - rest) > RAIL_SHARE * vdd:
        raise MeasurementError(f"Y ends at {output[-1]:.4g} V and has not returned to {rest:g} V")

    after = time_ps >= start_ps
    return float(np.max(np.abs(output[after] - rest)) / vdd)


class RejectionBench:
    """Pulses on A of one filter at one corner, in one ngspice session"""

    def __init__(self, cell: str, netlist: Path, header: Path, folder: Path, pdk_root: Path, vdd: float,
                 corner: str):
        self.cell = cell
        self.netlist = netlist
        self.header = header
        self.folder = folder
        self.pdk_root = pdk_root
        self.vdd = vdd
        self.corner = corner
        self.ports = subckt_ports(netlist, cell)
        if set(self.ports) != PORTS:
            raise RejectionError(f"{netlist}: {cell} has ports {' '.join(self.ports)}, expected A Y VDD VSS")
        self.runs = 0

    def included(self) -> Path:
        """The netlist, or a copy whose M devices are instances of the kit's subcircuits"""
        text = self.netlist.read_text()
        if not re.search(r"^m", text, re.IGNORECASE | re.MULTILINE):
            return self.netlist.resolve()
        lines = ["X" + line if line.startswith(("M", "m")) else line for line in text.splitlines()]
        copy = self.folder / f"{self.cell}_x.spice"
        copy.write_text("\n".join(lines) + "\n")
        return copy.resolve()

    def deck(self) -> str:
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = [f"* {self.cell} pulse rejection at {self.corner}",
                 f".include {self.header.resolve()}",
                 f".include {self.included()}",
                 f"xdut {' '.join(port.lower() for port in self.ports)} {self.cell}",
                 "vvdd vdd 0 {vdd}",
                 "vvss vss 0 0",
                 "va a 0 pwl(0 0 1 0)",
                 f"cy y 0 {LOAD_FF:g}f",
                 OPTIONS, ".end", ""]
        return "\n".join(lines)

    def session(self) -> Session:
        return Session(self.deck(), self.folder, self.pdk_root)

    def pulse(self, session: Session, high: bool, width_ps: float) -> Pulse:
        """One pulse on A while A and Y rest on the other rail"""
        if width_ps < RAMP_PS:
            raise RejectionError(f"a pulse of {width_ps:g} ps is shorter than its ramps")
        self.runs += 1
        rest, peak = (0.0, self.vdd) if high else (self.vdd, 0.0)
        stop = START_PS + width_ps + RAMP_PS + AFTER_PS
        knots = [(0.0, rest), (START_PS, rest), (START_PS + RAMP_PS, peak), (START_PS + width_ps, peak),
                 (START_PS + width_ps + RAMP_PS, rest), (stop, rest)]
        wave = " ".join(f"{at:.9g}p {volts:g}" for at, volts in knots)

        # run the pulse and read A and Y
        data = self.folder / "pulse.txt"
        data.unlink(missing_ok=True)
        columns = ["v(a)", "v(y)"]
        session.run([f"alter @va[pwl] = [ {wave} ]",
                     f"tran {STEP_PS:g}p {stop:.9g}p 0 {STEP_PS:g}p",
                     f"wrdata {data.name} {' '.join(columns)}",
                     "destroy all"])
        table = read_table(data, columns)
        return Pulse(high, width_ps, swing(table, high, self.vdd, START_PS, stop))

    def edge(self, session: Session, high: bool) -> tuple[float, float]:
        """Widest rejected and narrowest passed width of one edge"""
        name = "high" if high else "low"
        try:
            return widest_rejected(lambda width: self.pulse(session, high, width).rejected,
                                   SHORTEST_PS, LONGEST_PS, BISECTIONS)
        except SearchError as error:
            raise SearchError(f"{self.cell} at {self.corner}, {name} pulse: {error}") from None

    def run(self) -> dict[str, float]:
        figures = {}
        with self.session() as session:
            for high, name in ((True, "high"), (False, "low")):
                rejected, passed = self.edge(session, high)
                print(f"  {name} pulse: {rejected:.1f} ps rejected, {passed:.1f} ps passed", flush=True)
                figures[f"rejected_{name}_ps"] = rejected
                full = self.pulse(session, high, SWING_PS)
                print(f"  {name} pulse of {SWING_PS:g} ps: Y swings {full.swing:.3f} of VDD", flush=True)
                figures[f"passed_{name}_share"] = full.swing

        # take the worse edge
        figures["rejected_ps"] = min(figures["rejected_high_ps"], figures["rejected_low_ps"])
        figures["passed_share"] = min(figures["passed_high_share"], figures["passed_low_share"])
        order = ("rejected_high_ps", "rejected_low_ps", "rejected_ps",
                 "passed_high_share", "passed_low_share", "passed_share")
        return {name: figures[name] for name in order}


def header_value(text: str, pattern: str, where: Path) -> float:
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise RejectionError(f"{where}: no line matching {pattern!r}")
    try:
        return float(match.group(1))
    except ValueError:
        raise RejectionError(f"{where}: cannot read {match.group(0)!r}") from None


def signoff_bench(cell: str, pdk_root: Path) -> RejectionBench:
    """The bench as signoff starts it, from its variables"""
    missing = [name for name in SIGNOFF_NAMES if not os.environ.get(name)]
    if missing:
        verb = "is" if len(missing) == 1 else "are"
        raise RejectionError(f"{', '.join(missing)} {verb} not set; give --netlist and --corner to run without signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise RejectionError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if not vdd > 0:
        raise RejectionError(f"SIGNOFF_VDD is {vdd:g}")
    if not header.is_file():
        raise RejectionError(f"{header}: SIGNOFF_HEADER names no file")

    # Check the header against the variables, because the supply follows its
    # vdd parameter and the pulse on A follows SIGNOFF_VDD.
    text = header.read_text()
    header_vdd = header_value(text, r"^\.param\s+vdd\s*=\s*(\S+)", header)
    header_temp = header_value(text, r"^\.temp\s+(\S+)", header)
    if abs(header_vdd - vdd) > 1e-9 or abs(header_temp - temp) > 1e-9:
        raise RejectionError(f"{header}: vdd {header_vdd:g} V and {header_temp:g} C, but SIGNOFF_VDD is {vdd:g} "
                             f"and SIGNOFF_TEMP {temp:g}")
    return RejectionBench(cell, netlist, header, Path(os.environ["SIGNOFF_DIR"]), pdk_root, vdd, corner)


def own_bench(cell: str, netlist: Path, corner_name: str, out: Path, pdk_root: Path) -> RejectionBench:
    """The bench on its own, with a header from the specification's corner"""
    known = corners()
    if corner_name not in known:
        raise RejectionError(f"unknown corner {corner_name} (the specification has {', '.join(known)})")
    corner = known[corner_name]
    models = pdk_root / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise RejectionError(f"{models}: the kit's MOS models are missing")
    folder = out / f"{cell}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}\n"
                      f".lib {models} mos_{corner.process}\n"
                      f".temp {corner.temp:g}\n"
                      f".param vdd={corner.vdd:g}\n")
    return RejectionBench(cell, netlist, header, folder, pdk_root, corner.vdd, corner.name)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="widest pulse on A that a SET filter rejects, for both edges")
    parser.add_argument("cell")
    parser.add_argument("--netlist", type=Path, help="run on its own on this netlist; without it, as a signoff bench")
    parser.add_argument("--corner", help="with --netlist: a corner of the specification")
    parser.add_argument("--out", type=Path, default=Path("build/rejection"), help="with --netlist: the run folder")
    args = parser.parse_args(argv)
    if (args.netlist is None) != (args.corner is None):
        parser.error("--netlist and --corner go together")
    if not os.environ.get("PDK_ROOT"):
        print("rejection: PDK_ROOT is not set", file=sys.stderr)
        return 1
    pdk_root = Path(os.environ["PDK_ROOT"])

    started = time.monotonic()
    try:
        if args.netlist is None:
            bench = signoff_bench(args.cell, pdk_root)
        else:
            bench = own_bench(args.cell, args.netlist, args.corner, args.out, pdk_root)
        print(f"rejection: {args.cell} at {bench.corner}", flush=True)
        figures = bench.run()
    except (RejectionError, CharacteriseError, MeasurementError, SpiceError, OSError) as error:
        print(f"rejection: {str(error).strip(chr(39))}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_share") else f"{name} = {value:.2f}")
    print(f"rejection: {bench.runs} runs in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
