"""The routed block's netlist timed with the library's Liberty"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

SCRIPT = """
read_liberty {liberty}
read_verilog {netlist}
link_design tmr_slice
create_clock -name clk -period 20 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_input_transition 0.07 [all_inputs]
report_checks -from [get_pins u_ff_c/CLK] -to [get_ports y_maj3] -path_delay max -digits 4
"""


@pytest.mark.parametrize("corner", CORNERS)
def test_voter_path_timed(tmp_path, corner):
    print(f"timing u_ff_c/CLK through u_maj3 to y_maj3 at {corner} with OpenSTA")
    assert shutil.which("sta"), "OpenSTA (sta) is not on the PATH"
    script = tmp_path / "path.tcl"
    script.write_text(SCRIPT.format(liberty=ROOT / f"lib/diffvoter_{corner}.lib",
                                    netlist=ROOT / "block/tmr_slice.v"))
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, timeout=120, cwd=tmp_path)
    print(run.stdout[-1500:])
    assert run.returncode == 0, run.stderr
    assert "Error" not in run.stdout + run.stderr
    assert "u_maj3" in run.stdout and "u_ff_c" in run.stdout
    arrival = re.search(r"^\s*([\d.]+)\s+data arrival time", run.stdout, re.MULTILINE)
    assert arrival, "no data arrival time in the report"
    print(f"  arrival {float(arrival.group(1)) * 1e3:.1f} ps")
    assert 0 < float(arrival.group(1)) < 2.0
