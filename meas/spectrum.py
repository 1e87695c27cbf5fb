import argparse
import sys
from pathlib import Path

import numpy as np

from transfers import MeasureError

CLOCK = 50e6       # Hz
BAND = 500e3       # Hz
CYCLES = 2 ** 16   # output bits in one spectrum
TONE_BIN = 131     # 99.95 kHz at 2^16 bits
FIRST_BIN = 3      # DC and its window leak stay out of the noise
DECIDED = 0.1      # units; a u2 farther than this from zero fixes the next bit


# MODEL OUTPUT

def read_model_output(path, cycles):
    """The model testbench's lines "cycle x d u1 u2 overload", as arrays with d as +1 or -1.
    Every line must be whole and in sequence from cycle 0, and there must be at least cycles of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no model output {path}")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if len(words) != 6:
                raise MeasureError(f"{path}:{number}: {len(words)} fields, 6 expected")
            try:
                cycle, d, overload = int(words[0]), int(words[2]), int(words[5])
                x, u1, u2 = float(words[1]), float(words[3]), float(words[4])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
            if cycle != number - 1:
                raise MeasureError(f"{path}:{number}: cycle {cycle} where {number - 1} was due")
            if d not in (0, 1) or overload not in (0, 1) or not np.isfinite([x, u1, u2]).all():
                raise MeasureError(f"{path}:{number}: a bit that is not 0 or 1, or a state that is not a number")
            rows.append((x, 2 * d - 1, u1, u2, overload))
    if not rows or len(rows) < cycles:
        raise MeasureError(f"{path}: {len(rows)} cycles, {cycles} needed")
    x, d, u1, u2, overload = (np.array(column) for column in zip(*rows))
    output = dict(x=x, d=d.astype(int), u1=u1, u2=u2, overload=overload.astype(bool))
    check_decisions(output, path)
    return output


def check_decisions(output, path=""):
    """Each bit must follow the sign of the u2 on the line before, since the latch decides on the u2
    that the last transfer left. A bit printed from the wrong clock edge breaks this."""
    u2, d = output["u2"][:-1], output["d"][1:]
    clear = np.abs(u2) > DECIDED
    wrong = np.nonzero(clear & (np.sign(u2) != d))[0]
    if len(wrong):
        raise MeasureError(f"{path}: {len(wrong)} bits disagree with the u2 before them, the first at cycle {wrong[0] + 1}")


# SPECTRUM

def band_bin(cycles, clock=CLOCK, band=BAND):
    return int(band * cycles / clock)


def power_spectrum(values):
    """One-sided |X|^2 of the Hann-windowed record. The periodic window keeps a bin-centred tone in
    exactly three bins."""
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(np.asarray(values, dtype=float) * window)) ** 2, window


def sndr(values, tone_bin=TONE_BIN, clock=CLOCK, band=BAND):
    """SNDR in dB of a record with a coherent tone at tone_bin, over bins FIRST_BIN to the band edge."""
    spectrum, _ = power_spectrum(values)
    edge = band_bin(len(values), clock, band)
    if not FIRST_BIN + 1 < tone_bin < edge:
        raise MeasureError(f"tone bin {tone_bin} is outside bins {FIRST_BIN + 2} to {edge - 1} of the band")
    inside = spectrum[FIRST_BIN:edge + 1]
    peak = FIRST_BIN + int(np.argmax(inside))
    if peak != tone_bin:
        raise MeasureError(f"the largest in-band bin is {peak}, not the tone's {tone_bin}")
    signal = spectrum[tone_bin - 1:tone_bin + 2].sum()
    noise = inside.sum() - signal
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return float(10 * np.log10(signal / noise))


def dbfs(values):
    """The windowed spectrum with a full-scale sine at 0 dBFS."""
    spectrum, window = power_spectrum(values)
    return 10 * np.log10(np.maximum(spectrum, 1e-30) / (window.sum() / 2) ** 2)


def input_tone(x, tone_bin=TONE_BIN):
    """Level of the input sine in dBFS. The input must peak at tone_bin, so that the tone is coherent."""
    level = dbfs(x)
    peak = 1 + int(np.argmax(level[1:]))
    if peak != tone_bin:
        raise MeasureError(f"the input peaks at bin {peak}, not at bin {tone_bin}")
    return float(10 * np.log10(np.sum(10 ** (level[tone_bin - 1:tone_bin + 2] / 10)) / 1.5))


def measure(path, cycles=CYCLES, tone_bin=TONE_BIN):
    """(SNDR, input level in dBFS) over the last cycles bits of a model output file."""
    output = read_model_output(path, cycles)
    return sndr(output["d"][-cycles:], tone_bin), input_tone(output["x"][-cycles:], tone_bin)


# PLOT

def plot(path, values, tone_bin=TONE_BIN, clock=CLOCK, band=BAND, title=""):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    level = dbfs(values)
    frequency = np.arange(len(level)) * clock / len(values)

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], level[1:], linewidth=0.4)
    axes.axvline(band, color="tab:red", linewidth=0.8, linestyle="--")
    axes.text(band * 1.08, -20, "500 kHz", color="tab:red", fontsize=8)
    axes.set_xlim(frequency[1], clock / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_title(title or f"SNDR {sndr(values, tone_bin, clock, band):.1f} dB", fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", help="model output file")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN)
    parser.add_argument("--plot", help="PNG of the spectrum")
    args = parser.parse_args()
    value, level = measure(args.output, args.cycles, args.tone_bin)
    print(f"sndr_db = {value:.3f}")
    print(f"input_dbfs = {level:.3f}")
    if args.plot:
        bits = read_model_output(args.output, args.cycles)["d"][-args.cycles:]
        plot(args.plot, bits, args.tone_bin)


if __name__ == "__main__":
    sys.exit(main())
