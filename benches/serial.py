#!/usr/bin/env python3
"""Runs a command bench with its ngspice runs one at a time (python3 benches/serial.py BENCH.py)."""
import concurrent.futures
import runpy
import sys


class OneWorker(concurrent.futures.ThreadPoolExecutor):
    def __init__(self, max_workers=None, *args, **kwargs):
        super().__init__(1, *args, **kwargs)


# the bench imports the pool by name, so the swap must come before it is loaded
concurrent.futures.ThreadPoolExecutor = OneWorker
sys.argv = sys.argv[1:]
runpy.run_path(sys.argv[0], run_name="__main__")
