#!/usr/bin/env python3
"""Chance that all 200 Monte Carlo samples decide right, against the true share of voters that decide wrongly."""
import math

SAMPLES = 200
print("share_wrong  chance_row_passes")
for share in (0.00135, 0.005, 0.01, 0.02):
    print(f"{share:.5f}  {(1 - share) ** SAMPLES:.3f}")
# samples needed so that zero failures shows a failure share under 0.135% (one-sided 3 sigma) at 95% confidence
print("samples for 3 sigma at 95%:", math.ceil(math.log(0.05) / math.log(1 - 0.00135)))
# upper 95% bound on the failure share after 0 of 200
print("95% bound after 0 of 200:", f"{1 - 0.05 ** (1 / SAMPLES):.4f}")
# chance that a fixed-seed random 8-cycle stream leaves out a given input vector
print("chance a given vector is absent from 8 random cycles:", f"{(7 / 8) ** 8:.3f}")
