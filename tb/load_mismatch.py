#!/usr/bin/env python3

import bench
import cal
import stimulus as stim


def main(corner):
    cal.main(corner, loads=stim.loads(outp_scale=1.01))


if __name__ == "__main__":
    bench.main(main)
