"""SET filter pulse rejection"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from diffvoter.characterise import rejection
from diffvoter.characterise.rejection import (BISECTIONS, LONGEST_PS, SHORTEST_PS, Pulse, RejectionBench,
                                              widest_rejected)

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells/dv_setfilter_1.cdl"
CELL = "dv_setfilter_1"
TYPICAL = "typ_1p20V_25C"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
RESOLUTION_PS = (LONGEST_PS - SHORTEST_PS) / 2 ** BISECTIONS
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
NUMBER_LIKE = re.compile(r"\w\s*=\s*[-+.\d]")
NAMES = {"rejected_high_ps", "rejected_low_ps", "rejected_ps", "passed_high_share", "passed_low_share",
         "passed_share"}

# Ring oscillator of the delay element's inverters, sized as MN0 and MP0 of
# the schematic. With L 0.3 um at typ_1p20V_25C a ring of five gave 70.7 ps a
# stage, so four stages make 282.8 ps against 371.4 ps (high pulse) and
# 381.3 ps (low pulse) rejected, ratios of 0.76 and 0.74. With L 0.4 um they
# were 0.84 and 0.81. The bounds pass both with room and fail a factor of 2
# either way.
RING_STAGES = 5
RING_RATIO = (0.6, 1.2)

RING_DECK = """* ring of {stages} delay-element inverters at typ_1p20V_25C
.lib {models}/cornerMOSlv.lib mos_tt
.temp 25
vvdd vdd 0 1.2
{stages_text}
.ic v(n1)=0
.option method=gear reltol=1e-4
.tran 2p {stop}n
.control
run
meas tran first when v(n1)=0.6 rise=2
meas tran last when v(n1)=0.6 rise={last_rise}
.endc
.end
"""


def figures(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture(scope="module")
def schematic(tmp_path_factory) -> Path:
    """A copy of the schematic, so that every real run sees the same cell"""
    copy = tmp_path_factory.mktemp("schematic") / SCHEMATIC.name
    shutil.copy(SCHEMATIC, copy)
    return copy


@pytest.fixture(scope="module")
def typical(tmp_path_factory, schematic):
    """The stand-alone bench on the schematic at typ_1p20V_25C, as a command"""
    print(f"running the bench on {SCHEMATIC.name} at {TYPICAL}")
    out = tmp_path_factory.mktemp("typical")
    run = subprocess.run([sys.executable, "-m", "diffvoter.characterise.rejection", CELL,
                          "--netlist", str(schematic), "--corner", TYPICAL, "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PDK_ROOT=str(PDK_ROOT)))
    print(run.stdout + run.stderr)
    assert run.returncode == 0, run.stderr
    assert len(NUMBER_LIKE.findall(run.stdout)) == len(NAMES)
    return figures(run.stdout)


# Search

def test_search_brackets_a_synthetic_edge():
    print("bisecting a judge that rejects below 505 ps")
    widths = []

    def rejected(width):
        widths.append(width)
        return width < 505.0

    low, high = widest_rejected(rejected, SHORTEST_PS, LONGEST_PS)
    print(f"  {low:.2f} ps rejected, {high:.2f} ps passed, {len(widths)} trials")
    assert widths[:2] == [SHORTEST_PS, LONGEST_PS]
    assert len(widths) == 2 + BISECTIONS
    assert low < 505.0 <= high
    assert high - low == pytest.approx(RESOLUTION_PS)
    assert low in widths and high in widths


@pytest.mark.parametrize("always, says", [(True, "the upper bound 1500 ps is rejected"),
                                          (False, "the lower bound 25 ps is not rejected")])
def test_search_refuses_bounds_that_do_not_bracket(tmp_path, monkeypatch, capsys, always, says):
    print(f"running the bench with every pulse {'rejected' if always else 'passed'}")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))

    def pulse(self, session, high, width_ps):
        self.runs += 1
        return Pulse(high, width_ps, 0.0 if always else 1.0)

    monkeypatch.setattr(RejectionBench, "pulse", pulse)
    code = rejection.main([CELL, "--netlist", str(SCHEMATIC), "--corner", TYPICAL, "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    print(f"  exit {code}: {err.strip()}")
    assert code == 1
    assert says in err and "high pulse" in err
    assert not NUMBER_LIKE.search(out)


# Failed measurements

class Scripted:
    """A session that writes a set waveform file for every run"""

    text: str | None = None

    def __init__(self, deck, folder, pdk_root):
        self.folder = folder

    def run(self, commands):
        if self.text is not None:
            (self.folder / "pulse.txt").write_text(self.text)
        return []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass


def waveform(stop_ps: float, level: str = "0") -> str:
    lines = ["time v(a) v(y)"]
    lines += [f"{at * 1e-12:.6e} 0 {level}" for at in range(0, int(stop_ps) + 1, 100)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case, text, says", [
    ("missing", None, "ngspice wrote no data"),
    ("garbled", "time v(a) v(y)\n0 0 0\n1e-12 0 0x3f\n2e-12 0 0\n", "is not numbers"),
    ("wrong columns", "time v(y)\n0 0\n1e-12 0\n2e-12 0\n", "columns"),
    ("short", waveform(1000), "before its stop"),
    ("not finite", waveform(5000, "nan"), "not finite"),
])
def test_failed_waveform_prints_no_width(tmp_path, monkeypatch, capsys, case, text, says):
    print(f"running the bench on a {case} waveform")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    monkeypatch.setattr(Scripted, "text", text)
    monkeypatch.setattr(rejection, "Session", Scripted)
    code = rejection.main([CELL, "--netlist", str(SCHEMATIC), "--corner", TYPICAL, "--out", str(tmp_path)])
    out, err = capsys.readouterr()
    print(f"  exit {code}: {err.strip()}")
    assert code == 1
    assert says in err
    assert not NUMBER_LIKE.search(out)


def test_ngspice_error_prints_no_width(tmp_path, monkeypatch, capsys):
    print("running the bench on a filter with a device model the kit does not have")
    monkeypatch.setenv("PDK_ROOT", str(PDK_ROOT))
    broken = tmp_path / "broken.cdl"
    broken.write_text(SCHEMATIC.read_text().replace("MN7 Y X VSS VSS sg13_lv_nmos", "MN7 Y X VSS VSS sg13_lv_nfoo"))
    code = rejection.main([CELL, "--netlist", str(broken), "--corner", TYPICAL, "--out", str(tmp_path / "run")])
    out, err = capsys.readouterr()
    print(f"  exit {code}: {err.strip()}")
    assert code == 1
    assert err.startswith("rejection: ") and "unknown subckt" in err
    assert not NUMBER_LIKE.search(out)


# Real runs at typ_1p20V_25C

def test_figures_are_printed_once_each(typical):
    print(f"figures: {typical}")
    assert set(typical) == NAMES
    assert typical["rejected_ps"] == min(typical["rejected_high_ps"], typical["rejected_low_ps"])
    assert typical["passed_share"] == min(typical["passed_high_share"], typical["passed_low_share"])
    assert typical["passed_share"] > 1 - rejection.RAIL_SHARE


@pytest.mark.parametrize("high", [True, False], ids=["high", "low"])
def test_edge_lies_at_the_reported_width(tmp_path, schematic, typical, high):
    name = "high" if high else "low"
    width = typical[f"rejected_{name}_ps"]
    print(f"{name} pulse: one resolution under and 3 ps over {width:.2f} ps")
    maker = rejection.own_bench(CELL, schematic, TYPICAL, tmp_path, PDK_ROOT)
    with maker.session() as session:
        under = maker.pulse(session, high, width - RESOLUTION_PS)
        over = maker.pulse(session, high, width + 3.0)
    print(f"  {under.width_ps:.2f} ps swings Y {under.swing:.3f} of VDD, {over.width_ps:.2f} ps {over.swing:.3f}")
    assert under.rejected
    assert not over.rejected


def delay_element(schematic: Path) -> dict[str, str]:
    """Width and length of the first inverter of the delay element"""
    sizes = {}
    for line in schematic.read_text().splitlines():
        words = line.split()
        if words and words[0].upper() in ("MN0", "MP0"):
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            sizes[words[0].upper()] = f"w={parameters['w']} l={parameters['l']}"
    assert set(sizes) == {"MN0", "MP0"}, f"{SCHEMATIC.name}: no MN0 and MP0"
    return sizes


def ring_stage_ps(folder: Path, schematic: Path) -> float:
    """One stage's delay of a plain ring oscillator deck, one thread"""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    sizes = delay_element(schematic)
    print(f"  nmos {sizes['MN0']}, pmos {sizes['MP0']}")
    stages = []
    for index in range(1, RING_STAGES + 1):
        output = index % RING_STAGES + 1
        stages.append(f"xn{index} n{output} n{index} 0 0 sg13_lv_nmos {sizes['MN0']} ng=1 m=1")
        stages.append(f"xp{index} n{output} n{index} vdd vdd sg13_lv_pmos {sizes['MP0']} ng=1 m=1")
    periods = 3
    deck = RING_DECK.format(stages=RING_STAGES, models=PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models",
                            stages_text="\n".join(stages), stop=6, last_rise=2 + periods)
    (folder / "ring.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    text = run.stdout + run.stderr
    found = dict(re.findall(r"^(first|last)\s*=\s*([-+\d.eE]+)", text, re.MULTILINE))
    assert run.returncode == 0 and set(found) == {"first", "last"}, f"the ring did not oscillate:\n{text[-3000:]}"
    period = (float(found["last"]) - float(found["first"])) / periods
    return period / (2 * RING_STAGES) * 1e12


def test_rejected_width_against_a_ring_oscillator(tmp_path, schematic, typical):
    print(f"running a ring of {RING_STAGES} delay-element inverters at {TYPICAL}")
    stage = ring_stage_ps(tmp_path, schematic)
    for name in ("high", "low"):
        ratio = 4 * stage / typical[f"rejected_{name}_ps"]
        print(f"  {name} pulse: 4 stages {4 * stage:.1f} ps, rejected {typical[f'rejected_{name}_ps']:.2f} ps, "
              f"ratio {ratio:.3f}")
        assert RING_RATIO[0] <= ratio <= RING_RATIO[1]
