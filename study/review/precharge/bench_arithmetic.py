"""Shortened values of the constraint bench for a few Liberty values"""

import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from diffvoter.characterise.bench import shortened  # noqa: E402

RAMP = 1.5 / 0.6
CLAMP = 1.01 * RAMP

# report the low width at the clamp, as the characteriser returns it when the precharge ends inside the ramp
for value, delay in ((CLAMP, 1.848), (3.0, 1.848), (3.878, 1.848), (3.878 / 0.7, 1.848)):
    short = max(shortened(value, delay), CLAMP)
    print(f"low width {value:.3f} ns: shortened {shortened(value, delay):.3f} ns, after the clamp {short:.3f} ns, "
          f"{'no shorter than the value, so no case can be disturbed' if short >= value else 'shorter'}")

# report the hold tightness near zero
for hold in (-0.149, 0.0, 0.149):
    print(f"hold {hold:+.3f} ns: shortened {shortened(hold, 0.084):+.4f} ns")
