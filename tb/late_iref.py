#!/usr/bin/env python3

import bench
import stimulus as stim
import top

DELAY = 1e-6
CLOCK_START = 4.601e-6  # room for three restarts


def main(corner):
    top.run(corner, "late_iref", CLOCK_START, stim.reference(delay=stim.RELEASE + DELAY), minutes=60)


if __name__ == "__main__":
    bench.main(main)
