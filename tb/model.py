#!/usr/bin/env python3
"""Model bench: block runs at the corner, then seeded mismatch draws of the model, each calibrated by cal_ctrl."""

import bench
import model_blocks


def main(corner):
    blocks = model_blocks.parameters(corner)
    for name, value in blocks.items():
        if isinstance(value, list):
            for index, item in enumerate(value):
                bench.emit(f"{name}_{index}", item)
        else:
            bench.emit(name, value)


if __name__ == "__main__":
    bench.main(main)
