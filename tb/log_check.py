#!/usr/bin/env python3

import os
from pathlib import Path

import bench


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise bench.BenchError("SIGNOFF_DIR is unset")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise bench.BenchError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    found = [line.strip() for line in text.split("\n") if bench.ERRORS.search(line)]
    if found:
        raise bench.BenchError(f"{log.parent.name}: ngspice error in the log: {found[0][:120]}")
    bench.check_log(text, log.parent.name)
    print("log_ok = 1")


if __name__ == "__main__":
    bench.post(main, "log check")
