#!/usr/bin/env python3
"""Run copies of one signoff run folder's deck from folders of growing path length.

ngspice-45 faulted in a few per cent of folder path lengths while it set up decks with long
XSPICE cards (doc/robustness.md), so a deck is judged over many lengths. Each copy runs until
its transient begins and is then stopped.

Usage: probe_folders.py RUN_FOLDER PROBE_ROOT FIRST LAST SPICEINIT_FOLDER [JOBS]
RUN_FOLDER holds run.sp and cells.spice, SPICEINIT_FOLDER the .spiceinit that signoff wrote.
Exit 1 when any copy crashed or did not reach its transient.
"""
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

STARTED = ("Operating point simulation skipped", "Initial Transient Solution")


def probe(base, root, length, environment):
    folder = os.path.join(root, "q" * length)
    os.makedirs(folder, exist_ok=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(os.path.join(base, name), folder)
    log_path = os.path.join(folder, "probe.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", os.path.join(folder, "run.sp")], cwd=folder,
                                   env=environment, stdout=log, stderr=subprocess.STDOUT)
        start = time.time()
        while process.poll() is None and time.time() - start < 120:
            if any(mark in open(log_path).read() for mark in STARTED):
                process.kill()
                process.wait()
                return "started"
            time.sleep(0.2)
        if process.poll() is None:
            process.kill()
            process.wait()
            return "timeout"
    text = open(log_path).read()
    if process.returncode in (-11, 139) or "egmentation" in text:
        return "crash"
    return f"exit {process.returncode}"


def main(arguments):
    base, root, first, last, init = arguments[:5]
    jobs = int(arguments[5]) if len(arguments) > 5 else 2
    environment = dict(os.environ, SPICE_USERINIT_DIR=init, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    lengths = range(int(first), int(last) + 1)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda length: probe(base, root, length, environment), lengths))
    crashed = [length for length, result in zip(lengths, results) if result == "crash"]
    other = sorted({result for result in results if result not in ("started", "crash")})
    print(f"{base}: {len(results)} lengths, crashed at {crashed}, other outcomes {other}")
    return 1 if crashed or other else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
