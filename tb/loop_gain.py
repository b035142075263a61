import math
from pathlib import Path

import numpy as np


class LoopError(ValueError):
    pass


def read_complex(path, names):
    """Frequency and one complex column a name from a wrdata file of an ac run.

    wrdata writes each complex vector as two columns under the same name, real then imaginary.
    """
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    header = [word.lower() for word in lines[0].split()] if lines else []
    expected = ["frequency"] + [name.lower() for name in names for _ in range(2)]
    if header != expected:
        raise LoopError(f"{path}: header {' '.join(header)[:80]!r} is not {' '.join(expected)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(expected):
            raise LoopError(f"{path}:{number}: {len(words)} columns where the header has {len(expected)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: the frequencies do not rise")
    columns = {name: data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index, name in enumerate(names)}
    return frequency, columns


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a series voltage injection and a shunt current injection at one point.

    voltage_ratio is -v(driver side) / v(load side) with the voltage injected between them, and
    current_ratio is i(into the driver side) / i(into the load side) with the current injected
    into their junction.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise LoopError("the two injections hold different numbers of points")
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """Unity-gain frequency, phase margin in degrees and low-frequency gain in dB of a loop gain.

    The loop gain must start above unity with a phase near 0 (negative feedback) and fall
    through unity inside the sweep. Where it crosses unity more than once, the smallest phase
    margin of the crossings is returned with its frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("frequency and gain must be two arrays of the same length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("a frequency or a gain is not finite")
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise LoopError(f"the loop gain starts at a phase of {phase[0]:.0f} degrees, so the feedback is not negative")
    if magnitude[0] <= 0:
        raise LoopError("the loop gain starts below unity")
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if crossings.size == 0:
        raise LoopError("the loop gain does not fall through unity inside the sweep")
    found = []
    for index in crossings:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        logf = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180 + crossing_phase, 10 ** logf))
    margin, unity = min(found)
    return unity, margin, float(magnitude[0])
