import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spectrum  # noqa: E402

CASES = Path(__file__).parent / "cases"
RATE = 32e6


def tone_with_noise(amplitude, sigma, count=4096, tone_bin=13, seed=7):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / count + 0.3) + rng.normal(0, sigma, count)


def expected_sndr(amplitude, sigma, count=4096, band=500e3):
    edge = int(band / RATE * count)
    counted = edge + 1 - spectrum.DC_BINS - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * counted / count))


@pytest.mark.parametrize("amplitude,sigma", [(0.7, 0.05), (0.35, 0.05), (0.7, 0.1)])
def test_known_snr(amplitude, sigma):
    # 2^16 samples put about 1000 bins in the band, so the noise estimate scatters by 0.2 dB;
    # a factor of 2 in power is 3 dB.
    count = 65536
    value, tone, level = spectrum.sndr(tone_with_noise(amplitude, sigma, count, 208), RATE, 500e3)
    assert value == pytest.approx(expected_sndr(amplitude, sigma, count), abs=0.5)
    assert tone == pytest.approx(208 * RATE / count)
    assert 20 * math.log10(level) == pytest.approx(20 * math.log10(amplitude), abs=0.1)


def test_halved_amplitude_costs_six_db():
    full = spectrum.sndr(tone_with_noise(0.7, 0.05), RATE, 500e3)[0]
    half = spectrum.sndr(tone_with_noise(0.35, 0.05), RATE, 500e3)[0]
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_noise_out_of_band_is_not_counted():
    count = 4096
    n = np.arange(count)
    clean = 0.5 * np.sin(2 * np.pi * 13 * n / count)
    loud = clean + 0.1 * np.sin(2 * np.pi * 1000 * n / count)  # 7.8 MHz, far out of band
    assert spectrum.sndr(loud, RATE, 500e3)[0] > 80


@pytest.mark.parametrize("sigma", [0.01, 0.02])
def test_band_floor_of_white_noise(sigma):
    # White noise reads 10 log10(4 s^2 / N) per bin. The mean over about 1000 bins scatters by 0.3 dB
    # from seed to seed; a factor of 2 in power is 3 dB.
    count = 65536
    bits = tone_with_noise(0.7, sigma, count, 208)
    expected = 10 * math.log10(4 * sigma ** 2 / count)
    assert spectrum.band_floor(bits, RATE, 0, 500e3) == pytest.approx(expected, abs=0.6)
    assert spectrum.band_floor(bits, RATE, 500e3, 2e6) == pytest.approx(expected, abs=0.6)
    assert spectrum.floors(bits, RATE, 500e3)["floor_2_8mhz_db"] == pytest.approx(expected, abs=0.3)


def test_floors_cover_their_three_bands():
    # Noise in one band alone lifts that band's floor and no other.
    count = 65536
    rng = np.random.default_rng(5)
    base = rng.normal(0, 1e-3, count)
    quiet = spectrum.floors(base, RATE, 500e3)
    assert list(quiet) == ["floor_band_db", "floor_above_db", "floor_2_8mhz_db"]
    for name, (low, high) in [("floor_band_db", (0.05e6, 0.45e6)), ("floor_above_db", (0.6e6, 1.9e6)),
                              ("floor_2_8mhz_db", (2.2e6, 7.8e6))]:
        spectrum_bins = np.fft.rfft(rng.normal(0, 0.01, count))
        frequency = np.fft.rfftfreq(count, 1 / RATE)
        spectrum_bins[(frequency < low) | (frequency > high)] = 0
        loud = spectrum.floors(base + np.fft.irfft(spectrum_bins, count), RATE, 500e3)
        for other in quiet:
            if other == name:
                assert loud[other] - quiet[other] > 15  # 20 dB more noise in the band
            else:
                assert loud[other] == pytest.approx(quiet[other], abs=0.5)


def test_floor_2_8mhz_sees_noise_doubled():
    # Twice the noise power from 2 to 8 MHz reads 3 dB higher there, within 0.3 dB.
    count = 65536
    rng = np.random.default_rng(9)
    white = rng.normal(0, 0.01, count)
    frequency = np.fft.rfftfreq(count, 1 / RATE)
    bins = np.fft.rfft(white)
    inside = (frequency >= 2e6) & (frequency <= 8e6)
    doubled = np.fft.irfft(np.where(inside, math.sqrt(2) * bins, bins), count)
    once = spectrum.floors(white, RATE, 500e3)
    twice = spectrum.floors(doubled, RATE, 500e3)
    assert twice["floor_2_8mhz_db"] - once["floor_2_8mhz_db"] == pytest.approx(3.01, abs=0.3)
    assert twice["floor_band_db"] == pytest.approx(once["floor_band_db"], abs=0.05)


def test_band_floor_sees_the_noise_of_its_own_band_only():
    # Noise shaped up in frequency: the higher band reads the louder floor, in either order of bands.
    count = 65536
    rng = np.random.default_rng(3)
    white = rng.normal(0, 0.01, count)
    shaped = np.diff(np.concatenate([[0.0], white]))  # first difference: |H|^2 = 4 sin^2(pi f / fs)
    low = spectrum.band_floor(shaped, RATE, 0, 500e3)
    high = spectrum.band_floor(shaped, RATE, 4e6, 8e6)
    assert high - low > 20
    assert low == pytest.approx(10 * math.log10(4 * 0.01 ** 2 / count * 4 * math.sin(math.pi * 0.25e6 / RATE) ** 2), abs=2.5)


def test_band_floor_leaves_out_the_tone():
    count = 4096
    quiet = spectrum.band_floor(tone_with_noise(0.0, 0.01, count), RATE, 0, 500e3)
    loud = spectrum.band_floor(tone_with_noise(0.7, 0.01, count), RATE, 0, 500e3)
    assert loud == pytest.approx(quiet, abs=1.0)


def test_band_floor_rejects_a_band_outside_the_spectrum():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.band_floor(tone_with_noise(0.7, 0.01), RATE, 0, 20e6)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.band_floor(tone_with_noise(0.7, 0.01), RATE, 2e6, 1e6)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.floors(tone_with_noise(0.7, 0.01), 8e6, 500e3)  # 2 to 8 MHz beyond a 4 MHz Nyquist
    with pytest.raises(spectrum.MeasurementError):
        spectrum.floors(tone_with_noise(0.7, 0.01)[:128], RATE, 500e3)  # too few samples


def clocked_waveform(bits, period=31.25e-9, steps=50, vdd=1.8, out_delay=0.3):
    """A clock starting low with rising edges at (n + 0.5) T, and out changing to bits[n] at out_delay*T after edge n."""
    time = np.arange(len(bits) * steps + steps) * period / steps
    phase = (time / period) % 1.0
    clk = np.where((phase >= 0.5) & (phase < 1.0), vdd, 0.0)
    out = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = (index + 0.5 + out_delay) * period
        out[time >= start] = vdd * bit
    return time, clk, out


def test_sample_bits_reads_the_bit_after_each_rising_edge():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, clk, out = clocked_waveform(pattern)
    bits, rate = spectrum.sample_bits(time, out, clk, 0.9, 0.0, 8, 0.9 * 31.25e-9)
    # The bit of edge n is read at edge n + 0.9 T, after it changed at 0.3 T.
    assert list(bits) == [1 if bit else -1 for bit in pattern[:8]]
    assert rate == pytest.approx(32e6, rel=1e-3)


def test_falling_edges_are_not_taken():
    time, clk, _ = clocked_waveform([0] * 6)
    edges = spectrum.rising_edges(time, clk, 0.9)
    assert np.allclose((edges / 31.25e-9) % 1.0, 0.5, atol=0.03)


def test_too_few_edges_fail():
    time, clk, out = clocked_waveform([1, 0, 1])
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sample_bits(time, out, clk, 0.9, 0.0, 100, 10e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_columns(tmp_path / "absent.txt", 4)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_columns(CASES / "garbled_out.txt", 4)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(spectrum.MeasurementError):
        spectrum.read_columns(empty, 4)


def test_post_fails_without_a_run(tmp_path, capsys):
    assert spectrum.main(["--file", str(tmp_path / "absent.txt"), "--vdd", "1.8"]) == 1
    assert spectrum.main(["--file", str(CASES / "garbled_out.txt"), "--vdd", "1.8"]) == 1
    assert "sndr_db" not in capsys.readouterr().out


def test_post_reads_a_whole_run(tmp_path, capsys):
    # A first-order modulator of a -6 dBFS tone, written as the deck's wrdata would be.
    count, settle = 4096, 64
    tone = 13 / count
    integrator, bits = 0.0, []
    for n in range(count + settle + 40):
        bit = 1 if integrator >= 0 else 0
        integrator += 0.5 * math.sin(2 * math.pi * tone * n) - (1 if bit else -1)
        bits.append(bit)
    time, clk, out = clocked_waveform(bits, steps=8)
    done = np.where(time > 10 * 31.25e-9, 1.8, 0.0)
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([time, clk, out, done]))
    assert spectrum.main(["--file", str(path), "--vdd", "1.8", "--settle", "20"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("sndr_db = ")[1].split()[0])
    level = float(printed.split("tone_dbfs = ")[1].split()[0])
    assert 30 < value < 60  # first order at OSR 32
    assert level == pytest.approx(-6.0, abs=0.3)
    floor_band = float(printed.split("floor_band_db = ")[1].split()[0])
    floor_above = float(printed.split("floor_above_db = ")[1].split()[0])
    floor_2_8 = float(printed.split("floor_2_8mhz_db = ")[1].split()[0])
    assert floor_above > floor_band + 10  # first-order shaping rises 20 dB a decade
    assert floor_2_8 > floor_above + 6


def test_done_must_rise(tmp_path):
    time, clk, out = clocked_waveform([1, 0] * 300, steps=8)
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([time, clk, out, np.zeros_like(time)]))
    assert spectrum.main(["--file", str(path), "--vdd", "1.8"]) == 1


def tone_and_spurs(spurs, count=65536, tone_bin=205, amplitude=0.5, sigma=1e-5, seed=11):
    """A bin-centred tone plus bin-centred spurs {bin: amplitude} and a faint white floor."""
    n = np.arange(count)
    wave = amplitude * np.sin(2 * np.pi * tone_bin * n / count + 0.4)
    for spur_bin, spur_amplitude in spurs.items():
        wave += spur_amplitude * np.sin(2 * np.pi * spur_bin * n / count + 1.1)
    return wave + np.random.default_rng(seed).normal(0, sigma, count)


def test_sfdr_of_a_known_spur():
    # A spur 66 dB under the tone; a factor of 2 in its amplitude is 6 dB.
    spur = 0.5 * 10 ** (-66 / 20)
    value, tone, spur_frequency = spectrum.sfdr(tone_and_spurs({615: spur}), RATE, 500e3)
    assert value == pytest.approx(66.0, abs=0.05)
    assert tone == pytest.approx(205 * RATE / 65536)
    assert spur_frequency == pytest.approx(615 * RATE / 65536)


def test_sfdr_takes_the_larger_of_two_spurs_in_either_order():
    low, high = 0.5 * 10 ** (-70 / 20), 0.5 * 10 ** (-64 / 20)
    first = spectrum.sfdr(tone_and_spurs({410: high, 615: low}), RATE, 500e3)
    second = spectrum.sfdr(tone_and_spurs({410: low, 615: high}), RATE, 500e3)
    assert first[0] == pytest.approx(64.0, abs=0.05)
    assert second[0] == pytest.approx(64.0, abs=0.05)
    assert first[2] == pytest.approx(410 * RATE / 65536)
    assert second[2] == pytest.approx(615 * RATE / 65536)


def test_sfdr_leaves_out_spurs_above_the_band_and_at_dc():
    value = spectrum.sfdr(tone_and_spurs({1500: 0.05, 1: 0.05}) + 0.1, RATE, 500e3)[0]
    assert value > 90


def test_sfdr_rejects_garbled_or_short_input():
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sfdr(np.ones(100), RATE, 500e3)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sfdr(["1", "x"] * 300, RATE, 500e3)
    garbled = tone_and_spurs({615: 1e-3})
    garbled[50] = np.nan
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sfdr(garbled, RATE, 500e3)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sfdr(np.zeros(4096), RATE, 500e3)
    with pytest.raises(spectrum.MeasurementError):
        spectrum.sfdr(np.ones((2, 4096)), RATE, 500e3)


def test_sample_bits_fails_on_a_read_after_the_runs_end():
    time, clk, out = clocked_waveform([1, 0, 1, 1])
    # edges at 0.5, 1.5, 2.5, 3.5 T and the run ends at 5 T: the fourth bit read at 3.5 T + 0.9 T lies inside,
    # a fifth edge at 4.5 T would be read at 5.4 T
    bits, _ = spectrum.sample_bits(time, out, clk, 0.9, 0.0, 4, 0.9 * 31.25e-9)
    assert list(bits) == [1, -1, 1, 1]
    with pytest.raises(spectrum.MeasurementError, match="after the run's end"):
        spectrum.sample_bits(time, out, clk, 0.9, 0.0, 5, 0.9 * 31.25e-9)


def test_sample_bits_fails_on_a_bit_read_between_the_rails_when_asked():
    time, clk, out = clocked_waveform([1, 0, 1, 0])
    out = np.where((time > 2.5 * 31.25e-9) & (time < 3.5 * 31.25e-9), 1.0, out)  # third bit held at 1.0 V
    bits, _ = spectrum.sample_bits(time, out, clk, 0.9, 0.0, 4, 0.9 * 31.25e-9)
    assert list(bits) == [1, -1, 1, -1]
    with pytest.raises(spectrum.MeasurementError, match="between the rails"):
        spectrum.sample_bits(time, out, clk, 0.9, 0.0, 4, 0.9 * 31.25e-9, settled=0.72)
