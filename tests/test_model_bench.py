"""Tests of the model bench's measurements: known answers, both orders, garbled input."""

import numpy as np
import pytest

from model import measure
from model.measure import MeasurementError

F0 = 4.5e9
T0 = 1 / F0


def ring_wave(t, phase_jumps=(), jump_times=()):
    """A sine at F0 whose phase steps by each of PHASE_JUMPS (rad, an advance is positive) at JUMP_TIMES."""
    phase = 2 * np.pi * F0 * t
    for jump, at in zip(phase_jumps, jump_times):
        phase = phase + jump * (t >= at)
    return np.sin(phase)


def test_edge_shifts_known_delay_and_sign():
    t = np.linspace(0, 20 * T0, 20001)
    late = np.sin(2 * np.pi * F0 * (t - 1e-12))
    early = np.sin(2 * np.pi * F0 * (t + 2e-12))
    ref = np.sin(2 * np.pi * F0 * t)
    windows = [(5 * T0, 15 * T0)]
    assert measure.edge_shifts(t, ref, t, late, windows)[0] == pytest.approx(1e-12, rel=1e-3)
    assert measure.edge_shifts(t, ref, t, early, windows)[0] == pytest.approx(-2e-12, rel=1e-3)


def test_edge_shifts_refuses_a_slip_and_an_empty_window():
    t = np.linspace(0, 20 * T0, 20001)
    ref = np.sin(2 * np.pi * F0 * t)
    slipped = np.sin(2 * np.pi * F0 * (t - 0.4 * T0))
    with pytest.raises(MeasurementError):
        measure.edge_shifts(t, ref, t, slipped, [(5 * T0, 15 * T0)])
    with pytest.raises(MeasurementError):
        measure.edge_shifts(t, ref, t, ref, [(5 * T0, 5.1 * T0)])


def gamma_true(phase):
    return 0.6 * np.sin(2 * np.pi * phase + 0.3) - 0.1


def kicked_runs(kicks, charge, q_max):
    """Runs without and with kicks whose phase advance is gamma_true(phase) * charge / q_max."""
    t = np.linspace(0, kicks[-1] + 6 * T0, 400001)
    phases = (kicks / T0) % 1.0
    jumps = gamma_true(phases) * charge / q_max
    # the kicked run's phase at each kick is its own, which earlier jumps moved
    own = (kicks * F0 + np.concatenate([[0], np.cumsum(jumps)[:-1]]) / (2 * np.pi)) % 1.0
    jumps = gamma_true(own) * charge / q_max
    return t, [ring_wave(t)], [ring_wave(t, jumps, kicks)], own


def test_impulse_sensitivity_recovers_a_known_gamma_with_its_sign():
    kicks = 3 * T0 + np.arange(24) * (4 + 1 / 24) * T0
    charge, q_max = 0.05e-15, 4e-15
    t, clean, kicked, own = kicked_runs(kicks, charge, q_max)
    phases, gammas = measure.impulse_sensitivity(t, clean, t, kicked, kicks, charge, q_max)
    assert np.allclose(phases, own, atol=1e-3)
    assert np.allclose(gammas, gamma_true(own), atol=0.01)
    fit = measure.periodic_fit(phases, gammas, 3)
    assert fit[0] == pytest.approx(-0.1, abs=0.01)
    assert measure.periodic_rms(fit) == pytest.approx(np.sqrt(0.1 ** 2 + 0.6 ** 2 / 2), rel=0.02)
    # a negative charge gives the same sensitivity: the sign of the shift follows the charge
    t, clean, kicked, own = kicked_runs(kicks, -charge, q_max)
    _, gammas = measure.impulse_sensitivity(t, clean, t, kicked, kicks, -charge, q_max)
    assert np.allclose(gammas, gamma_true(own), atol=0.01)


def test_impulse_sensitivity_refuses_close_kicks_and_no_charge():
    kicks = 3 * T0 + np.arange(8) * 4 * T0
    t, clean, kicked, _ = kicked_runs(kicks, 0.05e-15, 4e-15)
    with pytest.raises(MeasurementError):
        measure.impulse_sensitivity(t, clean, t, kicked, 3 * T0 + np.arange(8) * 2 * T0, 0.05e-15, 4e-15)
    with pytest.raises(MeasurementError):
        measure.impulse_sensitivity(t, clean, t, kicked, kicks, 0.0, 4e-15)
    with pytest.raises(MeasurementError):
        measure.impulse_sensitivity(t, clean, t, [], kicks, 0.05e-15, 4e-15)


def test_periodic_fit_known_series_and_too_few_samples():
    p = np.linspace(0, 1, 17)[:-1]
    v = 0.2 + 0.5 * np.cos(2 * np.pi * p) - 0.3 * np.sin(4 * np.pi * p)
    dc, cos, sin = measure.periodic_fit(p, v, 2)
    assert dc == pytest.approx(0.2) and cos == pytest.approx([0.5, 0.0], abs=1e-12)
    assert sin == pytest.approx([0.0, -0.3], abs=1e-12)
    assert measure.periodic_eval((dc, cos, sin), [0.25])[0] == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        measure.periodic_fit(p[:4], v[:4], 2)


def noise_table(white, flicker, freqs=np.logspace(3, 9, 13)):
    return freqs, np.sqrt(white + flicker / freqs)


def test_white_flicker_known_levels():
    f, d = noise_table(4e-24, 4e-19)
    white, flicker = measure.white_flicker(f, d)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(4e-19, rel=1e-6)
    f, d = noise_table(2e-16, 0.0)
    assert measure.white_flicker(f, d) == pytest.approx((2e-16, 0.0), abs=1e-22)


@pytest.mark.parametrize("garble", ["negative", "unsorted", "short", "shape", "nan"])
def test_white_flicker_refuses_a_garbled_table(garble):
    f, d = noise_table(4e-24, 4e-19)
    if garble == "negative":
        d = d.copy()
        d[3] = -d[3]
    elif garble == "unsorted":
        f = f[::-1].copy()
    elif garble == "short":
        f, d = f[:2], d[:2]
    elif garble == "shape":
        d = np.sqrt(1e-10 / f ** 3)          # 1/f^3: no white plus flicker noise
    else:
        d = d.copy()
        d[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.white_flicker(f, d)


def test_band_rms_known_integrals():
    f, d = noise_table(1e-16, 0.0)
    assert measure.band_rms(f, d, 1e4, 1e8) == pytest.approx(np.sqrt(1e-16 * (1e8 - 1e4)), rel=1e-9)
    f, d = noise_table(0.0, 1e-12)
    assert measure.band_rms(f, d, 1e4, 1e8) == pytest.approx(np.sqrt(1e-12 * np.log(1e4)), rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.band_rms(f, d, 10.0, 1e8)


def test_cyclostationary_white_correlation_known_answer():
    gp, gn = np.array([1.0, 0.5]), np.array([-1.0, -0.5])
    s = np.array([2.0, 4.0])
    # one source into both nodes with the same sign: the sensitivities cancel
    assert measure.cyclostationary_white(gp, gn, s, s, 0 * s) == pytest.approx(0.0)
    # opposite signs: they add, four times each node's share
    assert measure.cyclostationary_white(gp, gn, s, s, 4 * s) == pytest.approx(np.mean(4 * gp ** 2 * s))
    # independent
    assert measure.cyclostationary_white(gp, gn, s, s, 2 * s) == pytest.approx(np.mean(2 * gp ** 2 * s))
    with pytest.raises(MeasurementError):
        measure.cyclostationary_white(gp, gn, s, s, 9 * s)
    with pytest.raises(MeasurementError):
        measure.cyclostationary_white(gp, gn, -s, s, s)


def test_cyclostationary_flicker_sign_and_both_orders():
    gp = np.array([1.0, -0.5, 0.2, 0.0])
    gn = np.array([0.3, 0.1, -0.4, 0.5])
    a = np.array([1.0, 2.0, 1.0, 0.5])
    b = 0.5 * a
    # into p alone: the mean of gamma * a, squared
    assert measure.cyclostationary_flicker(gp, gn, a, 0 * a, a) == pytest.approx(np.mean(gp * a) ** 2)
    # into both with opposite signs (a device between the nodes), p carrying more
    opposite = np.mean(gp * a - gn * b) ** 2
    assert measure.cyclostationary_flicker(gp, gn, a, b, a + b) == pytest.approx(opposite)
    # the same device with the nodes' roles swapped
    assert measure.cyclostationary_flicker(gn, gp, b, a, a + b) == pytest.approx(opposite)
    # into both with one sign (a head or tail)
    assert measure.cyclostationary_flicker(gp, gn, a, b, a - b) == pytest.approx(np.mean(gp * a + gn * b) ** 2)
    with pytest.raises(MeasurementError):
        measure.cyclostationary_flicker(gp, gn, a, b, 3 * a)
    with pytest.raises(MeasurementError):
        measure.cyclostationary_flicker(gp[:2], gn, a, b, a)


def test_kick_capacitance_known_step_and_wrong_sign():
    t = np.linspace(0, 10e-9, 100001)
    ref = 0.3 + 0.2 * np.sin(2 * np.pi * F0 * t)
    kicks = np.array([2e-9, 5e-9])
    charge, capacitance = 0.05e-15, 20e-15
    test = ref + charge / capacitance * ((t >= kicks[0]).astype(float) + (t >= kicks[1]))
    assert measure.kick_capacitance(t, ref, t, test, kicks, charge, 4e-12, [0.0, 0.0]) == pytest.approx(capacitance, rel=0.01)
    with pytest.raises(MeasurementError):
        measure.kick_capacitance(t, ref, t, test, kicks, -charge, 4e-12, [0.0, 0.0])
    with pytest.raises(MeasurementError):
        measure.kick_capacitance(t, ref, t, test, kicks, charge, 4e-12, [0.0])


def test_bias_gains_known_answer_and_alike_runs():
    kn, kp = 8e9, -6e9
    first, second = (0.004, 0.003), (0.0, 0.005)
    runs = [(*d, kn * d[0] + kp * d[1]) for d in (first, second)]
    assert measure.bias_gains(*runs) == pytest.approx((kn, kp))
    assert measure.bias_gains(*runs[::-1]) == pytest.approx((kn, kp))
    with pytest.raises(MeasurementError):
        measure.bias_gains((0.004, 0.003, 1e7), (0.008, 0.006, 2e7))
    with pytest.raises(MeasurementError):
        measure.bias_gains((0.004, np.nan, 1e7), second + (1e7,))


def test_parabola_crossing_known_curve():
    volts = [0.36, 0.44, 0.52]
    curve = lambda v: 4e9 + 6e9 * (v - 0.40) - 4e9 * (v - 0.40) ** 2
    volts_at, slope = measure.parabola_crossing(volts, [curve(v) for v in volts], 4.3e9)
    assert curve(volts_at) == pytest.approx(4.3e9, rel=1e-9)
    assert slope == pytest.approx(6e9 - 8e9 * (volts_at - 0.40), rel=1e-9)
    with pytest.raises(MeasurementError):
        measure.parabola_crossing(volts, [curve(v) for v in volts], 9e9)
    with pytest.raises(MeasurementError):
        measure.parabola_crossing(volts[::-1], [curve(v) for v in volts], 4.3e9)
    with pytest.raises(MeasurementError):
        measure.parabola_crossing(volts, [curve(v) for v in volts][::-1], 4.3e9)


def test_white_flicker_bound_gives_back_white_and_flicker_and_bounds_a_steeper_table():
    f, d = noise_table(2e-16, 3e-12)
    assert measure.white_flicker_bound(f, d, 1e4, 1e8) == pytest.approx((2e-16 + 3e-12 / 1e8, 3e-12 * (1 - 1e4 / 1e8)), rel=1e-6)
    # a filtered low-frequency source, falling as 1/f^3 above 8 kHz, over a white floor
    f = np.logspace(3, 8, 51)
    s = 2e-16 + 1e-12 / f / (1 + (f / 8e3) ** 2)
    white, flicker = measure.white_flicker_bound(f, np.sqrt(s), 1e4, 1e8)
    inside = f >= 1e4
    assert np.all(white + flicker / f[inside] >= s[inside] * (1 - 1e-9))
    assert np.any(np.isclose(white + flicker / f[inside], s[inside], rtol=1e-9))
    with pytest.raises(MeasurementError):
        measure.white_flicker_bound(f, np.sqrt(s), 1e2, 1e8)
    with pytest.raises(MeasurementError):
        measure.white_flicker_bound(f, -np.sqrt(s), 1e4, 1e8)


def filter_impedance(r, c1, c2, leak=0.0, f=None):
    f = np.logspace(4, np.log10(3e9), 56) if f is None else f
    s = 2j * np.pi * f
    return f, 1 / (leak + s * c2 + s * c1 / (1 + s * r * c1))


@pytest.mark.parametrize("r, c1, c2, leak", [
    (3.6e3, 30e-12, 1.9e-12, 0.0),          # the design
    (3.6e3, 30e-12, 1.9e-12, 2e-7),         # with a leak beside it
    (7.2e3, 30e-12, 1.9e-12, 0.0),          # R doubled
    (3.6e3, 3e-12, 1.9e-12, 0.0),           # C1 a decade low
    (3.6e3, 1.9e-12, 30e-12, 0.0),          # C1 and C2 swapped
])
def test_loop_filter_gives_back_a_known_filter(r, c1, c2, leak):
    f, z = filter_impedance(r, c1, c2, leak)
    fitted = measure.loop_filter(f, z)
    assert fitted[:3] == pytest.approx((r, c1, c2), rel=0.01)
    assert fitted[3] == pytest.approx(leak, abs=1e-9)


def test_loop_filter_within_a_percent_through_a_little_noise():
    f, z = filter_impedance(3.6e3, 30e-12, 1.9e-12)
    z = z * (1 + 1e-3 * np.random.default_rng(7).standard_normal(len(f)))
    assert measure.loop_filter(f, z)[:3] == pytest.approx((3.6e3, 30e-12, 1.9e-12), rel=0.01)


@pytest.mark.parametrize("garble", ["nan", "short", "lengths", "unsorted", "capacitor", "narrow", "not a filter", "empty"])
def test_loop_filter_refuses_a_garbled_table(garble):
    f, z = filter_impedance(3.6e3, 30e-12, 1.9e-12)
    if garble == "nan":
        z[10] = np.nan
    elif garble == "short":
        f, z = f[:5], z[:5]
    elif garble == "lengths":
        z = z[:-1]
    elif garble == "unsorted":
        f = f[::-1]
    elif garble == "capacitor":
        z = 1 / (2j * np.pi * f * 30e-12)
    elif garble == "narrow":
        f, z = filter_impedance(3.6e3, 30e-12, 1.9e-12, f=np.logspace(4, 7, 31))
    elif garble == "not a filter":
        z = z + 2e3 * np.sin(np.log(f))
    else:
        f, z = np.array([]), np.array([])
    with pytest.raises(MeasurementError):
        measure.loop_filter(f, z)


def test_filter_figures_read_the_bench_table_and_refuse_a_missing_one(tmp_path):
    from benches import model as bench
    f, z = filter_impedance(3.6e3, 30e-12, 1.9e-12)
    rows = "\n".join(f" {a:.8e} {b.real:.8e} {b.imag:.8e}" for a, b in zip(f, z))
    (tmp_path / "filter.dat").write_text(" frequency zr zi\n" + rows + "\n")
    filt, leak = bench.filter_figures(tmp_path / "filter.dat")
    assert (filt.r, filt.c1, filt.c2) == pytest.approx((3.6e3, 30e-12, 1.9e-12), rel=0.01)
    (tmp_path / "half.dat").write_text(" frequency zr\n" + "\n".join(f" {a:.8e} {b.real:.8e}" for a, b in zip(f, z)) + "\n")
    for name in ("half.dat", "missing.dat"):
        with pytest.raises(MeasurementError):
            bench.filter_figures(tmp_path / name)


def test_phase_noise_fom_known_answer():
    from benches import model as bench
    # -79.3 dBc/Hz at 1 MHz from 4.5 GHz on 1.45 mW
    assert bench.phase_noise_fom(-79.3, 4.5e9, 1e6, 1.45e-3) == pytest.approx(-150.75, abs=0.01)
    assert bench.phase_noise_fom(-79.3, 4.5e9, 1e6, 2.9e-3) == pytest.approx(-147.74, abs=0.01)
    assert bench.RING_FOM_BOUND == pytest.approx(-165.2, abs=0.1)


@pytest.mark.parametrize("args", [(float("nan"), 4.5e9, 1e6, 1.45e-3), (-79.3, 4.5e9, 1e6, 0.0),
                                  (-79.3, 1e6, 4.5e9, 1.45e-3), (79.3, 4.5e9, 1e6, 1.45e-3), (-79.3, "4.5e9", 1e6, 1e-3)])
def test_phase_noise_fom_refuses_garbled_input(args):
    from benches import model as bench
    with pytest.raises(MeasurementError):
        bench.phase_noise_fom(*args)
