import math
import shutil
import subprocess

import pytest

import measure
import waves

BOLTZMANN = 1.380649e-23
DECK = """resistor-loaded stage
vin in 0 dc 0 ac 1
gstage 0 out in 0 1m
rload out 0 10k
cload out 0 1p
.noise v(out) vin dec 40 1k {stop}
.control
set wr_singlescale
set wr_vecnames
run
setplot noise1
wrdata {table} onoise_spectrum
.endc
.end
"""


def stage_sigma(folder, stop):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    table = folder / f"noise_{stop}.txt"
    deck = folder / f"stage_{stop}.sp"
    deck.write_text(DECK.format(stop=stop, table=table))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    data = waves.read_table(table, ["frequency", "onoise_spectrum"])
    return measure.input_referred_sigma(data["frequency"], data["onoise_spectrum"], 10.0)


def test_resistor_loaded_stage(tmp_path):
    # gain gm R = 10, output noise kT/C from the load alone
    expected = math.sqrt(BOLTZMANN * 300.15 / 1e-12) / 10
    value = stage_sigma(tmp_path, "10g")
    assert value == pytest.approx(expected, rel=0.10)
    assert value == pytest.approx(expected, rel=0.02)
    assert stage_sigma(tmp_path, "100g") == pytest.approx(value, rel=0.01)


def test_missing_table_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "none.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("frequency onoise_spectrum\n1e3 1e-8\n1e4 oops\n1e5 1e-9\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
    path.write_text("frequency onoise_spectrum\n1e3 1e-8\n1e4\n1e5 1e-9\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
    path.write_text("1e3 1e-8\n1e4 1e-8\n1e5 1e-9\n")
    with pytest.raises(waves.WaveError):
        waves.read_table(path)
