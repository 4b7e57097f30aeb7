#!/usr/bin/env python3
# Stands in for ngspice in tests/test_budget.py: spins FAKE_CPU_S seconds of CPU, prints the
# rusage counts, its own CPU time and the deck's end marker, or fails as FAKE_FAIL asks.
import os
import re
import sys
import time

deck = open(sys.argv[-1]).read()
if os.environ.get("FAKE_FAIL") == "exit":
    sys.exit(1)
spin = float(os.environ.get("FAKE_CPU_S", "0.2"))
start = time.process_time()
while time.process_time() - start < spin:
    pass
marker = re.search(r"^echo (\w+)", deck, re.M).group(1)
if os.environ.get("FAKE_FAIL") != "counts":
    points = 1000 if marker == "ring_done" else 400
    print(f"Transient timepoints = {points}")
    print(f"Transient iterations = {4 * points}")
print(f"fake_cpu = {time.process_time()!r}")
print(marker)
