import numpy as np
import pytest

import waves
from waves import WaveError

TABLE = """ time                    V(OUTP)                 i(vdd)
 0.000000000000000e+00   1.800000000000000e+00  -2.000000000000000e-02
 1.000000000000000e-10   1.793750000000000e+00  -2.010000000000000e-02
 2.500000000000000e-10   1.787500000000000e+00  -1.990000000000000e-02
"""


def write(folder, text, name="waves.txt"):
    path = folder / name
    path.write_text(text)
    return path


# wrdata tables

def test_read_table(tmp_path):
    table = waves.read_table(write(tmp_path, TABLE), names=["time", "v(outp)"])
    assert list(table) == ["time", "v(outp)", "i(vdd)"]
    assert np.array_equal(table["time"], [0.0, 1e-10, 2.5e-10])
    assert np.array_equal(waves.column(table, "V(outp)"), [1.8, 1.79375, 1.7875])
    assert np.array_equal(waves.column(table, "i(vdd)"), [-0.02, -0.0201, -0.0199])


def test_read_table_with_blank_lines(tmp_path):
    table = waves.read_table(write(tmp_path, "\n" + TABLE.replace("\n", "\n\n")))
    assert table["time"].size == 3


def test_missing_column(tmp_path):
    path = write(tmp_path, TABLE)
    with pytest.raises(WaveError):
        waves.read_table(path, names=["v(outn)"])
    with pytest.raises(WaveError):
        waves.column(waves.read_table(path), "v(outn)")


def test_missing_file(tmp_path):
    with pytest.raises(WaveError):
        waves.read_table(tmp_path / "absent.txt")
    with pytest.raises(WaveError):
        waves.read_table(tmp_path)


@pytest.mark.parametrize("text", [
    " 0.0 1.8 -0.02\n 1e-10 1.79 -0.0201\n 2e-10 1.78 -0.0199\n",
    " time 1.8 i(vdd)\n 0.0 1.8 -0.02\n 1e-10 1.79 -0.0201\n",
    "",
    TABLE.split("\n")[0] + "\n",
    "\n".join(TABLE.split("\n")[:2]) + "\n",
])
def test_header_without_names_or_data_fails(tmp_path, text):
    with pytest.raises(WaveError):
        waves.read_table(write(tmp_path, text))


@pytest.mark.parametrize("row", [
    " 3e-10 1.78",
    " 3e-10 1.78 -0.02 4.0",
    " 3e-10 1.78 -0.02x",
    " 3e-10 1.7.8 -0.02",
    " 3e-10 nan -0.02",
    " 3e-10 1.78 inf",
    " 3e-10 -inf -0.02",
])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(WaveError):
        waves.read_table(write(tmp_path, TABLE + row + "\n"))


def test_garbled_row_in_the_middle_fails(tmp_path):
    lines = TABLE.split("\n")
    lines.insert(2, " 5e-11 nan -0.02")
    with pytest.raises(WaveError):
        waves.read_table(write(tmp_path, "\n".join(lines)))


# printed figures

LOG = """Circuit: * cal_cmp noise at tt
Warning: step size = 1e-12 too small
preamp_gain = 12.5
latch_sigma_v = 1.0e-4
  supply              =  1.800000e+00
integration_ns=0.25
note = pending
vdd = 1.8 V
gain = 1 2
= 3
9lives = 3
x = nan
Preamp_Gain = 13
offset_mv = -.5
"""


def test_figures_keep_the_last_and_ignore_other_lines():
    assert waves.figures(LOG) == {
        "preamp_gain": 13.0,
        "latch_sigma_v": 1e-4,
        "supply": 1.8,
        "integration_ns": 0.25,
        "offset_mv": -0.5,
    }


def test_figures_of_an_empty_log():
    assert waves.figures("") == {}
    assert waves.figures("no figures here\n") == {}
