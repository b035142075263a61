import math

import numpy as np
import pytest

import model_blocks
from model_blocks import BlockError

LSB = 62.5e-6


def synthetic(copies=1, missing=None, scale=None):
    """Block-run currents of an ideal array, one trim unit left out where missing = (cell, bit)."""
    scale = scale or {}
    cells = {line: np.full(copies, 7 * LSB) for line in range(7)}
    cells.update({7: np.full(copies, 4 * LSB), 8: np.full(copies, 2 * LSB), 9: np.full(copies, LSB), 10: np.full(copies, LSB)})
    bits = {(line, bit): np.full(copies, LSB * 2 ** bit / 8) for line in range(7) for bit in range(4)}
    for key, factors in scale.items():
        bits[key] = bits[key] * np.asarray(factors)
    if missing is not None:
        bits[missing] = np.zeros(copies)
    half = np.full(copies, LSB / 16)
    loads = 100.0 + np.linspace(-0.1, 0.1, model_blocks.LOAD_COPIES)
    return cells, bits, half, loads


def test_nominal_array_gives_its_own_currents():
    found = model_blocks.array_parameters(synthetic(), synthetic(copies=2))
    assert found["lsb_a"] == pytest.approx(LSB)
    assert found["trim_a"] == pytest.approx([LSB * 2 ** bit / 8 for _ in range(7) for bit in range(4)])
    assert found["binary_a"] == pytest.approx([LSB, 2 * LSB, 4 * LSB])
    assert found["trim_sigma"] == pytest.approx([0, 0, 0, 0], abs=1e-12)


@pytest.mark.parametrize("missing", [(1, 3), (5, 0)])
def test_a_missing_trim_unit_is_kept_in_its_own_cell(missing):
    found = model_blocks.array_parameters(synthetic(missing=missing), synthetic(copies=2, missing=missing))
    cell, bit = missing
    trims = found["trim_a"]
    assert trims[4 * cell + bit] == 0
    assert [trims[4 * line + bit] for line in range(7) if line != cell] == pytest.approx([LSB * 2 ** bit / 8] * 6)
    assert math.isfinite(found["trim_sigma"][bit])


@pytest.mark.parametrize("factors, sigma", [((1.02, 0.98), 0.02), ((0.97, 1.03), 0.03)])
def test_trim_sigma_comes_from_each_cells_deviation(factors, sigma):
    # one cell's bit 2 off by factors in its two copies, the other six exact
    drawn = synthetic(copies=2, scale={(4, 2): factors})
    found = model_blocks.array_parameters(synthetic(), drawn)
    assert found["trim_sigma"][2] == pytest.approx(sigma * math.sqrt(2 / 14), rel=1e-6)
    assert found["trim_sigma"][1] == pytest.approx(0, abs=1e-12)


def test_a_dead_trim_bit_fails():
    nominal = synthetic()
    for line in range(7):
        nominal[1][line, 0] = np.zeros(1)
    with pytest.raises(BlockError):
        model_blocks.array_parameters(nominal, synthetic(copies=2))


def test_a_missing_cell_fails():
    nominal = synthetic()
    nominal[0][8] = np.zeros(1)
    with pytest.raises(BlockError):
        model_blocks.array_parameters(nominal, synthetic(copies=2))


def test_a_missing_record_fails():
    printed = {}
    with pytest.raises(BlockError):
        model_blocks.array_currents(printed, 1)
