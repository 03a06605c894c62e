import json
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import noise
from measure import MeasureError

F0 = 7.3728e9
KT = noise.BOLTZMANN * 300.15


# integrated jitter

def test_flat_floor_jitter():
    frequency = noise.grid()
    density = np.full(frequency.size, 2 * 10 ** (-150 / 10))
    # sqrt(2e-15 * (30e6 - 1e4)) / (2 pi 7.3728 GHz)
    assert noise.rms_jitter(frequency, density, F0) == pytest.approx(5.2868e-15, rel=1e-3)


def test_jitter_scales_with_carrier():
    frequency = noise.grid()
    density = np.full(frequency.size, 1e-14)
    assert noise.rms_jitter(frequency, density, F0 / 2) == pytest.approx(2 * noise.rms_jitter(frequency, density, F0))


# impulse sensitivity

def kicked_sine(shift_per_coulomb, charges, cycles=8.618, drift=2e4):
    """Sine whose frequency drifts by drift a second (relative) with a phase step after each kick."""
    period = 1 / F0
    time = np.arange(0, (len(charges) * cycles + 14) * period, period / 100)
    kicks = 6 * period + np.arange(len(charges)) * cycles * period
    base = 2 * np.pi * F0 * (time + 0.5 * drift * time ** 2)
    phase_at_kick = np.mod(2 * np.pi * F0 * (kicks + 0.5 * drift * kicks ** 2) - np.pi / 2, 2 * np.pi)
    steps = shift_per_coulomb(phase_at_kick) * charges
    extra = np.zeros_like(time)
    for when, step in zip(kicks, steps):
        extra[time > when] += step
    # sin(base - pi/2) rises through zero where the phase within the cycle is zero
    return time, np.sin(base - np.pi / 2 + extra), kicks, phase_at_kick, steps


def test_kick_shifts_recover_a_cosine_isf():
    charges = np.tile([2e-15, 4e-15], 20)
    time, wave, kicks, phases, steps = kicked_sine(lambda phase: 1e12 * np.cos(phase), charges)
    found_phase, shifts, period, residual = noise.kick_shifts(time, wave, kicks)
    assert period == pytest.approx(1 / F0, rel=0.01)
    assert np.max(np.abs(np.angle(np.exp(1j * (found_phase - phases))))) < 0.01
    assert shifts == pytest.approx(steps, abs=2e-5)
    coefficients = noise.fourier_fit(found_phase, shifts / charges)
    rms, dc = noise.fourier_rms_dc(coefficients)
    assert rms == pytest.approx(1e12 / math.sqrt(2), rel=0.01)
    assert abs(dc) < 0.01e12


def test_kick_shift_sign_is_an_advance():
    # a positive step in phase brings the crossings after the kick earlier
    charges = np.full(10, 3e-15)
    time, wave, kicks, phases, steps = kicked_sine(lambda phase: np.full_like(phase, 1e12), charges)
    _, shifts, _, _ = noise.kick_shifts(time, wave, kicks)
    assert np.all(shifts > 0)
    assert shifts == pytest.approx(steps, rel=0.02)


def test_kicks_too_close_fail():
    charges = np.full(10, 3e-15)
    time, wave, kicks, _, _ = kicked_sine(lambda phase: np.cos(phase) * 1e12, charges, cycles=3.3)
    with pytest.raises(MeasureError, match="closer"):
        noise.kick_shifts(time, wave, kicks)


@pytest.mark.parametrize("order", [(2e-15, 4e-15), (4e-15, 2e-15)])
def test_linearity_takes_the_worse_size_in_either_order(order):
    phases = np.mod(0.6180339887 * np.arange(40), 1.0) * 2 * np.pi
    charges = np.tile(order, 20)
    # the 4 fC kicks read 10 % low, the 2 fC kicks right
    shifts = charges * 1e12 * np.cos(phases) * np.where(charges == 4e-15, 0.9, 1.0)
    _, _, fits, gap = noise.isf_fits(phases, shifts, charges)
    assert set(fits) == {2e-15, 4e-15}
    assert 3 < gap < 10


def test_a_step_common_to_every_kick_is_taken_out():
    phases = np.mod(0.6180339887 * np.arange(24), 1.0) * 2 * np.pi
    charges = np.tile([2e-15, 4e-15], 12)
    shifts = charges * 1e12 * (0.1 + np.cos(phases)) + 3e-4
    overall, constant, _, gap = noise.isf_fits(phases, shifts, charges)
    assert constant == pytest.approx(3e-4, rel=1e-6)
    assert overall[0] == pytest.approx(0.1e12, rel=1e-6)
    assert gap < 1e-6


def test_linearity_needs_two_sizes():
    phases = np.linspace(0, 2 * np.pi, 20, endpoint=False)
    with pytest.raises(MeasureError, match="two sizes"):
        noise.isf_fits(phases, np.cos(phases), np.full(20, 2e-15))


# free-running phase noise

def sides(density, correlation=0.0):
    """Equal noise on both sides and the sum that a given correlation gives."""
    return [density, density, 2 * (1 + correlation) * density]


def test_white_noise_gives_the_one_over_f_squared_line():
    frequency = np.logspace(2, 11, 91)
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    density = np.full((16, frequency.size), 1e-22)
    coefficients = np.array([0, 1e12, 0, 0, 0])
    offsets = np.array([1e5, 1e6, 1e7])
    total, white = noise.oscillator_phase_noise(coefficients, phases, frequency, sides(density), F0, offsets)
    # two sides, each rms^2 * S / (8 pi^2 f^2) with rms^2 = 0.5e24
    expected = 10 * np.log10(2 * 0.5e24 * 1e-22 / (8 * np.pi ** 2 * offsets ** 2))
    assert total == pytest.approx(expected, abs=0.05)
    assert np.diff(total) == pytest.approx([-20, -20], abs=0.05)
    assert white == pytest.approx(total, abs=0.05)


def test_coil_noise_across_the_tank():
    frequency = np.logspace(2, 11, 91)
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    silent = np.zeros((16, frequency.size))
    total, _ = noise.oscillator_phase_noise(np.array([0, 1e12, 0]), phases, frequency, sides(silent), F0, [1e6], 1e-22)
    # across the tank the sensitivity is h(phi) - h(phi + pi) = 2e12 cos(phi)
    assert total[0] == pytest.approx(10 * np.log10(2e24 * 1e-22 / (8 * np.pi ** 2 * 1e12)), abs=0.05)


def test_flicker_rides_on_the_isf_dc():
    frequency = np.logspace(2, 11, 91)
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    density = np.tile(1e-22 * (1 + 1e7 / frequency), (16, 1))
    offsets = np.array([1e3, 1e4])
    with_dc = noise.oscillator_phase_noise(np.array([0.5e12, 1e12, 0]), phases, frequency, sides(density), F0, offsets)[0]
    without = noise.oscillator_phase_noise(np.array([0.0, 1e12, 0]), phases, frequency, sides(density), F0, offsets)[0]
    assert np.diff(with_dc)[0] == pytest.approx(-30, abs=0.3)
    assert np.diff(without)[0] == pytest.approx(-20, abs=0.05)


def test_correlated_sides_add_in_amplitude():
    frequency = np.logspace(2, 11, 91)
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    density = np.tile(1e-22 * 1e9 / frequency, (16, 1))
    coefficients = np.array([0.5e12, 1e12, 0])
    apart = noise.oscillator_phase_noise(coefficients, phases, frequency, sides(density, 0.0), F0, [1e3])[0]
    together = noise.oscillator_phase_noise(coefficients, phases, frequency, sides(density, 1.0), F0, [1e3])[0]
    opposed = noise.oscillator_phase_noise(coefficients, phases, frequency, sides(density, -1.0), F0, [1e3])[0]
    assert together[0] - apart[0] == pytest.approx(10 * np.log10(2), abs=0.05)
    assert opposed[0] < apart[0] - 20


def test_corner_frequency():
    frequency = np.logspace(3, 7, 41)
    assert noise.corner_frequency(frequency, 1e-22 * (1 + 2e5 / frequency), 1e3, 1e6) == pytest.approx(2e5, rel=1e-6)
    offsets = np.logspace(4, 7, 31)
    scaled = 1e3 * (1 + 1e5 / offsets)
    assert noise.corner_frequency(offsets, scaled, 1e4, 3e6) == pytest.approx(1e5, rel=1e-6)


def test_no_corner_in_rising_noise_fails():
    frequency = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError, match="no corner"):
        noise.corner_frequency(frequency, 1e-22 * (1 + frequency / 1e6), 1e3, 1e6)


# pump and filter

def test_gated_pump_scales_white_by_the_fraction_and_flicker_by_its_square():
    frequency = np.logspace(3, 9, 61)
    off = np.full(frequency.size, 1e-26)
    on = off + 4e-22 * (1 + 1e6 / frequency)
    gated, white = noise.gated_pump(frequency, on, off, 0.03)
    assert white == pytest.approx(4e-22, rel=0.02)
    high = frequency == pytest.approx(1e8)
    assert gated[high] == pytest.approx(1e-26 + 0.03 * 4e-22, rel=0.02)
    low = np.argmin(np.abs(frequency - 1e3))
    assert gated[low] == pytest.approx(1e-26 + 0.03 * 4e-22 + 0.03 ** 2 * 4e-22 * 1e3, rel=0.02)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.1])
def test_gated_pump_refuses_a_fraction_outside_the_cycle(fraction):
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasureError, match="fraction"):
        noise.gated_pump(frequency, np.ones(61), np.zeros(61), fraction)


def flat_budget(gain, temp=27.0):
    frequency = np.array([1e6, 1e7])
    oscillator = {"offset_hz": [1e3, 1e8], "phase_noise_dbc": [-100.0, -100.0]}
    pump = {"frequency_hz": [1e3, 1e9], "gated_a2_per_hz": [1e-24, 1e-24]}
    filt = {"R": 23e3, "C1": 15e-12, "C2": 0.95e-12}
    return noise.budget(frequency, np.full(2, gain, dtype=complex), 30, 35e6, filt, oscillator, pump, temp)


def test_reference_in_band_and_oscillator_out_of_band():
    inside = flat_budget(1e6)
    outside = flat_budget(1e-6)
    assert inside["reference"] == pytest.approx(2e-15 * 900, rel=1e-4)
    assert outside["oscillator"] == pytest.approx(2e-10, rel=1e-4)
    assert np.all(inside["oscillator"] < 1e-20)
    assert np.all(outside["reference"] < 1e-20)


def test_filter_resistor_noise_out_of_band():
    # above 1/(2 pi R C1) the branch is R alone, so each side adds 4kT/R through one side's impedance
    sources = flat_budget(1e-9)
    impedance = np.abs(noise.filter_impedance([1e6, 1e7], 23e3, 15e-12, 0.95e-12))
    expected = 2 * 4 * KT / 23e3 * (35e6 * impedance / np.array([1e6, 1e7])) ** 2
    assert sources["filter"] == pytest.approx(expected, rel=0.01)


def test_dac_noise_moves_the_frequency_at_twice_kvco():
    frequency = np.array([1e6, 1e7])
    oscillator = {"offset_hz": [1e3, 1e8], "phase_noise_dbc": [-200.0, -200.0],
                  "dac_frequency_hz": [1e3, 1e9], "dac_v2_per_hz": [1e-15, 1e-15]}
    pump = {"frequency_hz": [1e3, 1e9], "gated_a2_per_hz": [1e-30, 1e-30]}
    filt = {"r": 23e3, "c1": 15e-12, "c2": 0.95e-12}
    sources = noise.budget(frequency, np.full(2, 1e-9, dtype=complex), 30, 35e6, filt, oscillator, pump, 27.0)
    assert sources["dac"] == pytest.approx((2 * 35e6 / frequency) ** 2 * 1e-15, rel=1e-6)


def test_filter_values_need_each_component_once():
    with pytest.raises(MeasureError, match="c2"):
        noise.filter_values({"R": 23e3, "C1": 15e-12})


# files

def write(path, text):
    path.write_text(text)
    return path


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        noise.read_json(tmp_path / "absent.json", "pump", [])
    with pytest.raises(MeasureError, match="not JSON"):
        noise.read_json(write(tmp_path / "bad.json", "{frequency"), "pump", [])
    with pytest.raises(MeasureError, match="not a pump"):
        noise.read_json(write(tmp_path / "osc.json", '{"kind": "oscillator"}'), "pump", [])
    with pytest.raises(MeasureError, match="no gated"):
        noise.read_json(write(tmp_path / "short.json", '{"kind": "pump"}'), "pump", ["gated_a2_per_hz"])
    with pytest.raises(MeasureError, match="non-numeric"):
        noise.read_spectrum(write(tmp_path / "spectrum.txt", "1e3 2e-12\n1e4 nan?\n"), "pump")


def test_spectrum_is_never_extrapolated():
    frequency, density = noise.spectrum([1e4, 1e6], [1.0, 1.0], "short")
    with pytest.raises(MeasureError, match="covers"):
        noise.loglog(frequency, density, [1e3], "short")


def oscillator_file(path):
    offsets = np.logspace(3, 8, 51)
    data = {"kind": "oscillator", "offset_hz": offsets.tolist(),
            "phase_noise_dbc": (-100 - 20 * np.log10(offsets / 1e6)).tolist()}
    return write(path, json.dumps(data))


def pump_file(path):
    data = {"kind": "pump", "frequency_hz": [1e3, 1e10], "gated_a2_per_hz": [1e-24, 1e-24], "temp_c": 27.0}
    return write(path, json.dumps(data))


@pytest.fixture
def loop_model(monkeypatch):
    module = types.ModuleType("loop_model")
    module.read_filter = lambda netlist: {"R": 23e3, "C1": 15e-12, "C2": 0.95e-12}
    # a loop with a 3 MHz crossover
    module.open_loop = lambda f, kvco, icp, n, filt: (3e6 / (1j * f)) * (1 + 1j * f / 0.5e6) / (1 + 1j * f / 20e6)
    monkeypatch.setitem(sys.modules, "loop_model", module)


def jitter_args(tmp_path, oscillator, pump):
    return ["jitter", "--kvco", "35e6", "--icp", "225e-6", "--n", "30", "--netlist", "unused",
            "--oscillator", str(oscillator), "--pump", str(pump)]


def test_jitter_command_prints_every_source_as_an_estimate(tmp_path, capsys, loop_model):
    noise.main(jitter_args(tmp_path, oscillator_file(tmp_path / "osc.json"), pump_file(tmp_path / "pump.json")))
    output = capsys.readouterr().out
    assert "estimate" in output
    figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    parts = [float(figures[f"jitter_{name}_fs"]) for name in ("reference", "pump", "filter", "oscillator")]
    assert float(figures["jitter_fs"]) == pytest.approx(math.sqrt(sum(part ** 2 for part in parts)), rel=1e-3)
    # reference: -150 dBc/Hz times N^2 through |G / (1 + G)|^2; oscillator: -100 dBc/Hz at 1 MHz, 1/f^2, through |1 / (1 + G)|^2
    from scipy import integrate

    def gain(f):
        return (3e6 / (1j * f)) * (1 + 1j * f / 0.5e6) / (1 + 1j * f / 20e6)

    def jitter(density):
        value, _ = integrate.quad(density, 1e4, 30e6, limit=400, points=[1e5, 1e6, 3e6, 1e7])
        return math.sqrt(value) / (2 * math.pi * F0) * 1e15

    reference = jitter(lambda f: 2e-15 * 900 * abs(gain(f) / (1 + gain(f))) ** 2)
    oscillator = jitter(lambda f: 2e-10 * (1e6 / f) ** 2 * abs(1 / (1 + gain(f))) ** 2)
    assert float(figures["jitter_reference_fs"]) == pytest.approx(reference, rel=0.01)
    assert float(figures["jitter_oscillator_fs"]) == pytest.approx(oscillator, rel=0.01)


def test_jitter_command_fails_on_a_garbled_oscillator_file(tmp_path, loop_model):
    garbled = write(tmp_path / "osc.json", '{"kind": "oscillator", "offset_hz": [1e3, 1e8]}')
    with pytest.raises(SystemExit, match="phase_noise_dbc"):
        noise.main(jitter_args(tmp_path, garbled, pump_file(tmp_path / "pump.json")))


def test_pulse_noise_is_dummy_voltage_through_the_admittance():
    assert noise.pulse_noise([1e6], [1e-14], [2e-5])[0] == pytest.approx(4e-24)


# coil

def test_coil_from_the_bench_file():
    assert noise.read_coil() == (pytest.approx(1.2e-9), pytest.approx(5.65))


def test_another_coil_moves_its_noise(tmp_path):
    # the parallel loss resistance is (w L)^2 / R, so 1.5 nH and 8 ohm give 1.2^2 / 1.5^2 * 8 / 5.65 of the noise
    text = (Path(__file__).resolve().parents[1] / "bench" / "coil.spice").read_text()
    other = write(tmp_path / "coil.spice", text.replace("1.2n", "1.5n").replace("5.65", "8"))
    assert noise.read_coil(other) == (pytest.approx(1.5e-9), pytest.approx(8.0))
    base = noise.coil_density(F0, 27.0, *noise.read_coil())
    moved = noise.coil_density(F0, 27.0, *noise.read_coil(other))
    assert moved / base == pytest.approx((1.2 / 1.5) ** 2 * 8 / 5.65, rel=1e-9)
    assert base == pytest.approx(4 * KT * 5.65 / (2 * math.pi * F0 * 1.2e-9) ** 2, rel=1e-9)


@pytest.mark.parametrize("text", [".subckt coil outp outn\nrcoil outp outn 5\n.ends coil\n",
                                  ".subckt coil outp outn\nlcoil outp mid 1.2x\nrcoil mid outn 5\n.ends coil\n",
                                  ".subckt coil outp outn\nlcoil outp outn 1.2n\n.ends coil\n",
                                  ".subckt other outp outn\nlcoil outp mid 1.2n\nrcoil mid outn 5\n.ends other\n"])
def test_a_garbled_coil_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        noise.read_coil(write(tmp_path / "coil.spice", text))
    with pytest.raises(MeasureError):
        noise.read_coil(tmp_path / "absent.spice")
