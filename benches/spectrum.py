"""Bitstream recovery and in-band SNDR of the modulator's output."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SIGNAL_HALF_WIDTH = 3  # Hann main lobe plus the skirt of a tone that drifts by a fraction of a bin
DC_BINS = 3
SPUR_HALF_WIDTH = 1  # a bin-centred tone's Hann lobe


class MeasurementError(Exception):
    pass


def read_columns(path, columns):
    """Rows of a wrdata file as an array of `columns` columns. Fails on a missing, empty or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasurementError(f"{path}:{number}: expected {columns} finite numbers, got {line[:60]!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return np.array(rows)


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, by linear interpolation."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_bits(time, out, clk, threshold, start, count, delay, settled=None):
    """The bit held on out at `delay` after each of the first `count` rising clock edges after `start`, as +1/-1.
    With `settled`, every level read must lie at least that far from the threshold."""
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    edges = rising_edges(time, clk, threshold)
    edges = edges[edges >= start]
    if count < 2 or len(edges) < count:
        raise MeasurementError(f"only {len(edges)} rising clock edges after {start:.4g} s, {max(count, 2)} needed")
    period = np.median(np.diff(edges[:count]))
    if not 0 < delay < period:
        raise MeasurementError(f"sampling delay {delay:.3g} s lies outside the clock period {period:.3g} s")
    if edges[count - 1] + delay > time[-1]:
        raise MeasurementError("the last bit would be read after the run's end")
    levels = np.interp(edges[:count] + delay, time, out)
    if settled is not None and np.any(np.abs(levels - threshold) < settled):
        raise MeasurementError("a bit on out lies between the rails when read")
    return np.where(levels > threshold, 1.0, -1.0), 1.0 / period


def longest_run(bits):
    """Longest run of equal values in a bitstream."""
    bits = np.asarray(bits)
    if len(bits) == 0:
        raise MeasurementError("no bits to count runs in")
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    bounds = np.concatenate([[-1], changes, [len(bits) - 1]])
    return int(np.max(np.diff(bounds)))


def hann_power(bits):
    """(sample count, Hann window, power a bin of the windowed one-sided spectrum) of a stream."""
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 256:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    window = np.hanning(count)
    return count, window, np.abs(np.fft.rfft(bits * window)) ** 2


def tone_in_band(spectrum, count, rate, band, margin=0):
    """(in-band spectrum with the DC bins and the tone's lobe zeroed, tone bin, tone power summed over
    its lobe). The band must hold `margin` bins more than the DC bins and the lobe."""
    edge = int(band / rate * count)
    if edge <= DC_BINS + 2 * SIGNAL_HALF_WIDTH + margin:
        raise MeasurementError("the band holds too few bins")
    inband = spectrum[: edge + 1].copy()
    inband[:DC_BINS] = 0
    tone = int(np.argmax(inband))
    signal_bins = slice(max(tone - SIGNAL_HALF_WIDTH, DC_BINS), tone + SIGNAL_HALF_WIDTH + 1)
    signal = inband[signal_bins].sum()
    inband[signal_bins] = 0
    return inband, tone, signal


def sndr(bits, rate, band):
    """(SNDR in dB, tone frequency, tone amplitude in full scale) of a +/-1 stream, Hann window, noise to `band`."""
    count, window, spectrum = hann_power(bits)
    inband, tone, signal = tone_in_band(spectrum, count, rate, band)
    noise = inband.sum()
    if noise <= 0 or signal <= 0:
        raise MeasurementError("no noise or no signal in the band")
    # A sine of amplitude a gives a Hann-windowed power of a^2 N^2 sum(w^2)/(4 N) summed over its lobe.
    amplitude = math.sqrt(4 * signal / (count * np.sum(window ** 2)))
    return 10 * math.log10(signal / noise), tone * rate / count, amplitude


def sfdr(bits, rate, band):
    """(SFDR in dB, tone frequency, spur frequency) of a stream, Hann window, spurs searched up to `band`.

    The tone is the strongest in-band bin and its power is summed over its lobe, as in sndr. The
    spur is the strongest other in-band bin, with the DC bins and the tone's lobe left out. Its power
    is summed over that bin and its two neighbours, which hold the whole of a bin-centred tone under
    a Hann window, so that a spur and the tone are weighed alike."""
    try:
        values = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the stream is not a row of numbers") from None
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasurementError("the stream is not a row of finite numbers")
    count, _, spectrum = hann_power(values)
    inband, tone, signal = tone_in_band(spectrum, count, rate, band, 2 * SPUR_HALF_WIDTH)
    spur = int(np.argmax(inband))
    spur_power = inband[max(spur - SPUR_HALF_WIDTH, 0) : spur + SPUR_HALF_WIDTH + 1].sum()
    if spur_power <= 0 or signal <= 0:
        raise MeasurementError("no spur or no signal in the band")
    return 10 * math.log10(signal / spur_power), tone * rate / count, spur * rate / count


def band_floor(bits, rate, low, high):
    """Mean noise power per bin from `low` to `high` Hz, Hann window, in dB below the total power of a
    full-scale sine. The DC bins and the strongest tone's lobe are left out when the band holds them.
    White noise of variance s^2 over N samples reads 10 log10(4 s^2 / N)."""
    if not 0 <= low < high <= rate / 2:
        raise MeasurementError(f"band {low:.4g} to {high:.4g} Hz lies outside 0 to {rate / 2:.4g} Hz")
    count, window, spectrum = hann_power(bits)
    counted = np.zeros(len(spectrum), dtype=bool)
    counted[int(math.ceil(low / rate * count)) : int(high / rate * count) + 1] = True
    counted[:DC_BINS] = False
    search = spectrum.copy()
    search[:DC_BINS] = 0
    tone = int(np.argmax(search))
    counted[max(tone - SIGNAL_HALF_WIDTH, 0) : tone + SIGNAL_HALF_WIDTH + 1] = False
    if counted.sum() < 16:
        raise MeasurementError("the band holds too few bins")
    mean = spectrum[counted].mean()
    if mean <= 0:
        raise MeasurementError("no noise in the band")
    # A full-scale sine sums to N sum(w^2) / 4 over its lobe.
    return 10 * math.log10(mean / (count * np.sum(window ** 2) / 4))


def floors(bits, rate, band):
    """Noise per bin (band_floor) in the band, in the next two octaves and in the two above them:
    {floor_band_db, floor_above_db, floor_2_8mhz_db} for a band of 500 kHz."""
    return {"floor_band_db": band_floor(bits, rate, 0, band),
            "floor_above_db": band_floor(bits, rate, band, 4 * band),
            "floor_2_8mhz_db": band_floor(bits, rate, 4 * band, 16 * band)}


def bits_of_run(path, vdd, clocks=4096, settle=64):
    """The bits of `clocks` clocks from `settle` clocks after done rose, read from the deck's wrdata file
    of the columns time v(clk) v(out) v(done) (wr_singlescale). Each bit is read 0.9 T after its rising edge."""
    time, clk, out, done = read_columns(path, 4).T
    half = vdd / 2
    risen = np.nonzero(done > half)[0]
    if not len(risen):
        raise MeasurementError("done never rose, so calibration did not end")
    edges = rising_edges(time, clk, half)
    after = edges[edges > time[risen[0]]]
    if len(after) <= settle:
        raise MeasurementError("too few clock edges after done")
    period = np.median(np.diff(after[: settle + 1]))
    return sample_bits(time, out, clk, half, after[settle] - period / 4, clocks, 0.9 * period)


def main(argv):
    parser = argparse.ArgumentParser(description="SNDR of the modulator's bitstream")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "out.txt"))
    parser.add_argument("--clocks", type=int, default=4096, help="clocks in the spectrum")
    parser.add_argument("--settle", type=int, default=64, help="clocks skipped after done rises")
    parser.add_argument("--band", type=float, default=500e3)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if not math.isfinite(args.vdd) or args.vdd <= 0:
            raise MeasurementError("the supply voltage is unknown (SIGNOFF_VDD or --vdd)")
        bits, rate = bits_of_run(args.file, args.vdd, args.clocks, args.settle)
        value, tone, amplitude = sndr(bits, rate, args.band)
        noise = floors(bits, rate, args.band)
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.3f}")
    print(f"tone_khz = {tone / 1e3:.3f}")
    print(f"tone_dbfs = {20 * math.log10(amplitude):.3f}")
    print(f"ones_share = {np.mean(bits > 0):.4f}")
    # Noise per bin in three bands, so that two runs, or the transistors and the model, can be
    # compared on the noise inside and above the band separately.
    for name, value in noise.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
