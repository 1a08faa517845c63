import numpy as np
import pytest

from leed import measure

LSB = 8e-3


def ideal(codes):
    return (np.asarray(codes) - 127.5) * LSB


def test_linearity_of_a_bowed_transfer():
    codes = np.arange(256)
    bow = 0.6 * LSB * np.sin(np.pi * codes / 255)
    inl, dnl, lsb = measure.linearity(codes, ideal(codes) + bow)
    assert lsb == pytest.approx(LSB)
    assert np.abs(inl).max() == pytest.approx(0.6, abs=1e-3)
    assert inl[128] > 0


def test_dnl_of_a_missing_half_step():
    outputs = ideal(np.arange(256))
    outputs[128:] -= 0.5 * LSB
    inl, dnl, lsb = measure.linearity(np.arange(256), outputs)
    assert dnl[127] == pytest.approx(0.5 * 255 / 254.5 - 1, abs=1e-6)
    assert np.argmin(dnl) == 127


def test_linearity_in_reversed_order():
    codes = np.arange(256)[::-1]
    outputs = ideal(codes)
    outputs[codes == 100] += 0.3 * LSB
    inl, dnl, lsb = measure.linearity(codes, outputs)
    assert inl[100] == pytest.approx(0.3, abs=1e-6)


def test_falling_transfer_fails():
    with pytest.raises(measure.MeasureError, match="falls"):
        measure.linearity(np.arange(256), -ideal(np.arange(256)))


def test_short_sweep_fails():
    with pytest.raises(measure.MeasureError, match="codes 0 to 255"):
        measure.linearity(np.arange(200), ideal(np.arange(200)))


def make_run(sequence, tau=8e-9, period=100e-9, overshoot=0.0, glitch=None):
    """Clock, code bits and an output that follows each code with one time constant."""
    step = 0.1e-9
    time = np.arange(0, period * (len(sequence) + 1), step)
    clock = np.where((time % period) >= period / 2, 1.8, 0.0)
    edges = [period / 2 + n * period for n in range(len(sequence))]
    codes = np.zeros_like(time)
    for n, code in enumerate(sequence):
        codes[time >= edges[n] - period / 2] = code
    bits = [((codes.astype(int) >> b) & 1) * 1.8 for b in range(8)]
    output = np.full_like(time, ideal(sequence[0]))
    for n in range(1, len(time)):
        target = ideal(sequence[max(0, min(len(sequence) - 1, int((time[n] - period / 2) // period)))])
        output[n] = output[n - 1] + (target - output[n - 1]) * step / tau
    if glitch:
        output[(time > glitch[0]) & (time < glitch[0] + 1e-9)] += glitch[1]
    return time, output, clock, bits


def exact_run(sequence, rising=8e-9, falling=8e-9, offsets=None, period=100e-9):
    """Clock, code bits and an output that moves exponentially from each clock edge."""
    step = 0.1e-9
    samples = round(period / step)
    index = np.arange(samples * (len(sequence) + 1))
    time = index * step
    clock = np.where(index % samples >= samples // 2, 1.8, 0.0)
    codes = np.asarray(sequence)[np.minimum(index // samples, len(sequence) - 1)]
    bits = [((codes >> b) & 1) * 1.8 for b in range(8)]

    # The clock steps between two samples, so the edge found at 0.9 V falls halfway between them.
    targets = ideal(sequence) + LSB * np.asarray(offsets if offsets else [0.0] * len(sequence))
    edges = (np.arange(len(sequence)) * samples + samples // 2 - 0.5) * step
    output = np.full_like(time, targets[0])
    level = targets[0]
    for n in range(1, len(sequence)):
        tau = rising if targets[n] > level else falling
        after = time >= edges[n]
        output[after] = targets[n] + (level - targets[n]) * np.exp(-(time[after] - edges[n]) / tau)
        following = edges[n + 1] if n + 1 < len(sequence) else time[-1] + step
        level = targets[n] + (level - targets[n]) * np.exp(-(following - edges[n]) / tau)
    return time, output, clock, bits


FAST, SLOW = 6e-9, 9e-9
ZERO_FIRST = [0, 0, 255, 255, 255, 0, 0, 0]
FULL_FIRST = [255, 255, 0, 0, 0, 255, 255, 255]


@pytest.mark.parametrize("sequence", [ZERO_FIRST, FULL_FIRST], ids=["rise_first", "fall_first"])
@pytest.mark.parametrize("rising, falling", [(SLOW, FAST), (FAST, SLOW)], ids=["slow_rise", "slow_fall"])
def test_settling_is_that_of_the_slower_edge(sequence, rising, falling):
    # 255 LSB decaying to half an LSB takes tau * ln(510), 37.4 ns fast and 56.1 ns slow.
    error, settle, lsb = measure.transient(*exact_run(sequence, rising, falling), 0.9, 0.0)
    assert settle == pytest.approx(SLOW * np.log(510) * 1e9, abs=0.02)
    assert lsb == pytest.approx(LSB, rel=1e-6)
    assert error < 0.01


@pytest.mark.parametrize("first, second", [(-0.8, 0.3), (0.3, -0.8)])
def test_code_error_takes_the_larger_magnitude(first, second):
    sequence = ZERO_FIRST + [64, 192]
    offsets = [0.0] * len(ZERO_FIRST) + [first, second]
    error = measure.transient(*exact_run(sequence, offsets=offsets), 0.9, 0.0)[0]
    assert error == pytest.approx(0.8, abs=1e-3)


def test_settling_of_a_first_order_step():
    sequence = [0, 0, 255, 255, 255, 0, 0, 0, 3, 4]
    time, output, clock, bits = make_run(sequence, tau=8e-9)
    error, settle, lsb = measure.transient(time, output, clock, bits, 0.9, 0.0)
    expected = 8 * np.log(2 * 255)
    assert settle == pytest.approx(expected, rel=0.03)
    assert lsb == pytest.approx(LSB, rel=1e-3)
    assert error < 0.05


def test_slower_step_is_the_one_reported():
    sequence = [0, 0, 255, 255, 255, 0, 0, 0]
    fast = measure.transient(*make_run(sequence, tau=6e-9), 0.9, 0.0)[1]
    slow = measure.transient(*make_run(sequence, tau=9e-9), 0.9, 0.0)[1]
    assert slow > fast * 1.4


def test_late_excursion_counts():
    sequence = [0, 0, 255, 255, 255, 0, 0, 0]
    time, output, clock, bits = make_run(sequence, glitch=(0.5e-6, 10 * LSB))
    settle = measure.transient(time, output, clock, bits, 0.9, 0.0)[1]
    assert settle == pytest.approx((0.5e-6 + 1e-9 - 0.25e-6) * 1e9, abs=0.3)


def test_wrong_code_shows_as_error():
    sequence = [0, 0, 255, 255, 255, 0, 0, 0, 128]
    time, output, clock, bits = make_run(sequence)
    late = time > 8.5e-7
    output[late] -= 4 * LSB
    error = measure.transient(time, output, clock, bits, 0.9, 0.0)[0]
    assert error == pytest.approx(4, abs=0.05)


def test_no_full_scale_step_fails():
    time, output, clock, bits = make_run([0, 0, 3, 4, 255, 255])
    with pytest.raises(measure.MeasureError, match="full-scale step"):
        measure.transient(time, output, clock, bits, 0.9, 0.0)


def test_slow_step_reports_nearly_its_whole_hold():
    time, output, clock, bits = make_run([0, 0, 255, 255, 255, 0, 0, 0], tau=200e-9)
    assert measure.transient(time, output, clock, bits, 0.9, 0.0)[1] > 250


def test_power_average():
    time = np.linspace(0, 1e-6, 1001)
    power = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert measure.average_power(time, power, 0, 1e-6) == pytest.approx(2e-3, rel=0.01)
    assert measure.average_power(time, power, 0.6e-6, 1e-6) == pytest.approx(3e-3)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.read_columns(tmp_path / "none.dat", 2)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "static.dat"
    path.write_text("0 1 0\n1 x 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_static_command_prints_figures(tmp_path, capsys):
    # A staircase held 250 ns a code, with the extra sample at 256 holds that linearize writes.
    codes = np.arange(257)
    outp, outn = 0.9 + ideal(np.minimum(codes, 255)) / 2, 0.9 - ideal(np.minimum(codes, 255)) / 2
    outp[64] += 0.25 * LSB
    time = codes * 250e-9
    path = tmp_path / "static.dat"
    np.savetxt(path, np.column_stack([time, outp, time, outn]))
    assert measure.main(["static", str(path), "--hold", "250e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["inl_lsb"]) == pytest.approx(0.25, abs=1e-3)
    assert float(printed["lsb_mv"]) == pytest.approx(8.0, abs=1e-3)


def static_figures(tmp_path, capsys, outputs):
    # Held 250 ns a code, with the extra sample at 256 that linearize writes.
    held = np.append(outputs, outputs[-1])
    time = np.arange(257) * 250e-9
    path = tmp_path / "static.dat"
    np.savetxt(path, np.column_stack([time, 0.9 + held / 2, time, 0.9 - held / 2]))
    assert measure.main(["static", str(path), "--hold", "250e-9"]) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


@pytest.mark.parametrize("dip, bump", [(60, 200), (200, 60)])
def test_negative_inl_is_the_worst(tmp_path, capsys, dip, bump):
    outputs = ideal(np.arange(256))
    outputs[dip] -= 0.7 * LSB
    outputs[bump] += 0.3 * LSB
    inl, dnl, lsb = measure.linearity(np.arange(256), outputs)
    assert inl[dip] == pytest.approx(-0.7, abs=1e-9) and inl.max() == pytest.approx(0.3, abs=1e-9)
    assert static_figures(tmp_path, capsys, outputs)["inl_lsb"] == pytest.approx(0.7, abs=1e-5)


@pytest.mark.parametrize("fall, rise", [(60, 200), (200, 60)])
def test_negative_dnl_is_the_worst(tmp_path, capsys, fall, rise):
    # Steps of -0.6 and +0.2 LSB leave 254.6 LSB between the end points.
    outputs = ideal(np.arange(256))
    outputs[fall:] -= 0.6 * LSB
    outputs[rise:] += 0.2 * LSB
    scale = 255 / 254.6
    inl, dnl, lsb = measure.linearity(np.arange(256), outputs)
    assert dnl[fall - 1] == pytest.approx(0.4 * scale - 1, abs=1e-9)
    assert dnl.max() == pytest.approx(1.2 * scale - 1, abs=1e-9)
    assert static_figures(tmp_path, capsys, outputs)["dnl_lsb"] == pytest.approx(1 - 0.4 * scale, abs=1e-5)


def test_static_with_a_wrong_hold_fails(tmp_path, capsys):
    time = np.arange(257) * 250e-9
    outp = 0.9 + ideal(np.minimum(np.arange(257), 255)) / 2
    path = tmp_path / "static.dat"
    np.savetxt(path, np.column_stack([time, outp, time, 1.8 - outp]))
    assert measure.main(["static", str(path), "--hold", "125e-9"]) == 1
    assert "not the codes" in capsys.readouterr().err


def test_static_without_a_hold_fails(tmp_path, capsys):
    path = tmp_path / "static.dat"
    path.write_text("0 1 0 1\n")
    assert measure.main(["static", str(path)]) == 1
    assert "--hold" in capsys.readouterr().err


def test_array_command_reads_currents(tmp_path, capsys):
    # Held summing-node currents: 0.2 uA a code steered from SUMN to SUMP, one code a quarter LSB long.
    codes = np.minimum(np.arange(257), 255)
    sump = 0.2e-6 * codes
    sump[100:] += 0.05e-6
    sumn = 51e-6 - 0.2e-6 * codes
    time = np.arange(257) * 100e-9
    path = tmp_path / "array.dat"
    np.savetxt(path, np.column_stack([time, sump, time, sumn]))
    assert measure.main(["array", str(path), "--hold", "100e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    lsb = (2 * 0.2e-6 * 255 + 0.05e-6) / 255
    assert float(printed["lsb_na"]) == pytest.approx(lsb * 1e9, rel=1e-4)
    assert float(printed["dnl_lsb"]) == pytest.approx(0.4e-6 / lsb + 0.05e-6 / lsb - 1, abs=1e-3)


def test_array_with_currents_swapped_fails(tmp_path, capsys):
    codes = np.minimum(np.arange(257), 255)
    time = np.arange(257) * 100e-9
    path = tmp_path / "array.dat"
    np.savetxt(path, np.column_stack([time, 51e-6 - 0.2e-6 * codes, time, 0.2e-6 * codes]))
    assert measure.main(["array", str(path), "--hold", "100e-9"]) == 1
    assert "falls" in capsys.readouterr().err
