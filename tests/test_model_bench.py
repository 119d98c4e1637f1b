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
        measure.cyclostationary_flicker(gp, gn, a, b, 1.1 * (a + b))
    # one node takes almost none of the noise, and the difference equals the other to ten digits
    tiny = a * 3e-14
    printed = np.array([float(f"{x * (1 + 1e-11):.10g}") for x in a])
    assert measure.cyclostationary_flicker(gp, gn, a, tiny, printed) == pytest.approx(np.mean(gp * a) ** 2, rel=1e-9)
    assert measure.cyclostationary_flicker(gn, gp, tiny, a, printed) == pytest.approx(np.mean(gp * a) ** 2, rel=1e-9)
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
                                  (-79.3, 1e6, 4.5e9, 1.45e-3), (79.3, 4.5e9, 1e6, 1.45e-3), (-79.3, "4.5e9", 1e6, 1e-3),
                                  (-79.3, 4.5e9, 1e6, 1.45)])
def test_phase_noise_fom_refuses_garbled_input(args):
    from benches import model as bench
    with pytest.raises(MeasurementError):
        bench.phase_noise_fom(*args)


def ring_record(path, current, start=0.0, stop=4e-9):
    """o0p and o0n at F0 and the ring's rail delivering CURRENT(t) amperes."""
    from benches import model as bench
    t = np.arange(start, stop, 0.5e-12) + 0.2e-12
    diff = np.sin(2 * np.pi * F0 * t)
    column = f"i(v{bench.RING_RAIL})"
    rows = "\n".join(f" {a:.9e} {b / 2:.9f} {-b / 2:.9f} {-c:.9e}" for a, b, c in zip(t, diff, current(t)))
    path.write_text(f" time v(o0p) v(o0n) {column}\n" + rows + "\n")
    return path


def test_ring_supply_power_is_the_rail_s_mean_over_whole_cycles(tmp_path):
    from benches import model as bench
    # 3 mA with a 2 mA ripple at the ring's frequency, and a start-up surge before ISF_START
    def current(t):
        return 3e-3 + 2e-3 * np.sin(2 * np.pi * F0 * t + 0.7) + 50e-3 * (t < 0.8 * bench.ISF_START)
    path = ring_record(tmp_path / "ring.dat", current)
    assert bench.ring_supply_power(path, 0.7) == pytest.approx(2.1e-3, rel=2e-4)
    assert bench.ring_supply_power(path, 0.735) == pytest.approx(2.205e-3, rel=2e-4)


def test_ring_supply_power_refuses_a_missing_rail_a_reversed_current_and_a_supply_in_mv(tmp_path):
    from benches import model as bench
    path = ring_record(tmp_path / "ring.dat", lambda t: np.full_like(t, 3e-3))
    for vdd in (700.0, 0.0, float("nan"), "0.7"):
        with pytest.raises(MeasurementError):
            bench.ring_supply_power(path, vdd)
    reversed_path = ring_record(tmp_path / "reversed.dat", lambda t: np.full_like(t, -3e-3))
    with pytest.raises(MeasurementError):
        bench.ring_supply_power(reversed_path, 0.7)
    text = path.read_text().replace(f"i(v{bench.RING_RAIL})", "i(vdd)")
    (tmp_path / "other.dat").write_text(text)
    with pytest.raises(MeasurementError):
        bench.ring_supply_power(tmp_path / "other.dat", 0.7)
    short = ring_record(tmp_path / "short.dat", lambda t: np.full_like(t, 3e-3), stop=bench.ISF_START + 1.5 / F0)
    with pytest.raises(MeasurementError):
        bench.ring_supply_power(short, 0.7)


def test_the_kick_runs_feed_the_ring_alone_from_its_own_rail_and_record_its_current():
    import re
    from benches import model as bench
    deck = bench.kick_deck(["* head"], "* ic", 0.7, 5, 0.44, 1 / 4.5e9, 0.0)
    rail = bench.RING_RAIL
    assert re.search(rf"(?m)^Xring {rail} 0 vbn vbp ", deck)
    assert re.search(rf"(?m)^V{rail} {rail} 0 {{vdd}}$", deck)
    assert re.search(r"(?m)^Xvtoi vdd 0 vctrl ", deck)
    assert f"i(v{rail})" in re.search(r"(?m)^wrdata ring\.dat .*$", deck).group(0)
    assert len(re.findall(rf"(?m)^\S+ .*\b{rail}\b", deck)) == 2


# the trim's step

def linear_trim(gain_per_v=2.0, per_code=0.01, preset_current=100e-6):
    """Band currents at the trim deck's codes, rising by PER_CODE of the preset's a code, and the
    slope's two points at a d ln I / d vctrl of GAIN_PER_V."""
    from benches import model as bench
    codes = sorted({c for k in bench.TRIM_STEP_CODES for c in (k, k + 1)})
    currents = {c: preset_current * (1 + per_code * (c - 64)) for c in codes}
    dv = bench.TRIM_SLOPE_DV
    return currents, (preset_current * (1 - gain_per_v * dv), preset_current * (1 + gain_per_v * dv))


def test_trim_steps_known_answer():
    from benches import model as bench
    currents, slope = linear_trim()
    # d ln f / dv of 1 /V over d ln I / dv of 2 /V: f goes as the square root of the band current
    steps, alpha = bench.trim_steps(currents, slope, 1.0)
    codes = list(bench.TRIM_STEP_CODES)
    assert alpha == pytest.approx(0.5, rel=1e-12)
    assert steps[codes.index(63)] == pytest.approx(1 - np.sqrt(0.99), rel=1e-9)
    assert steps[codes.index(0)] == pytest.approx(np.sqrt(0.37) - np.sqrt(0.36), rel=1e-9)
    assert steps[codes.index(126)] == pytest.approx(np.sqrt(1.63) - np.sqrt(1.62), rel=1e-9)
    # f in step with the current: the current's own steps
    steps, alpha = bench.trim_steps(currents, slope, 2.0)
    assert alpha == pytest.approx(1.0) and steps == pytest.approx(np.full(len(codes), 0.01))


def test_trim_steps_refuse_garbled_input():
    from benches import model as bench
    currents, (below, above) = linear_trim()
    missing = {c: i for c, i in currents.items() if c != 17}
    flat = {**currents, 33: currents[32]}
    for args in [(missing, (below, above), 1.0), (currents, (above, below), 1.0), (currents, (below, above), -1.0),
                 (currents, (below, float("nan")), 1.0), (currents, (below, above), float("inf")),
                 (flat, (below, above), 1.0), ({c: -i for c, i in currents.items()}, (below, above), 1.0),
                 ({**currents, 50: 1e-4}, (below, above), 1.0)]:
        with pytest.raises(MeasurementError):
            bench.trim_steps(*args)


def test_step_range_reads_between_the_measured_codes_and_takes_both_ends_in_either_order():
    from benches import model as bench
    codes = np.array(bench.TRIM_STEP_CODES, dtype=float)
    falling = 0.012 - 0.006 * codes / 126
    # codes 40 to 83: the steps out of 39 and out of 83, read between 32 and 48 and between 80 and 96
    assert bench.step_range(falling, 40, 83) == pytest.approx((0.012 - 0.006 * 83 / 126, 0.012 - 0.006 * 39 / 126))
    rising = falling[::-1].copy()
    low, high = bench.step_range(rising, 40, 83)
    assert low == pytest.approx(np.interp(39, codes, rising)) and high == pytest.approx(np.interp(83, codes, rising))
    # a dip at a measured code inside the span counts
    dipped = falling.copy()
    dipped[list(bench.TRIM_STEP_CODES).index(64)] = 0.001
    assert bench.step_range(dipped, 40, 83)[0] == 0.001
    assert bench.step_range(falling, 0, 127) == pytest.approx((falling[-1], falling[0]))
    for span in ((70, 60), (-1, 64), (64, 128)):
        with pytest.raises(MeasurementError):
            bench.step_range(falling, *span)


def trim_log(bands=(3, 4), per_code=0.01):
    currents, slope = linear_trim(per_code=per_code)
    lines = []
    for band in bands:
        lines += [f"trim_{band} {code} {-current:.9e}" for code, current in currents.items()]
        lines += [f"slope_{band} -1 {-slope[0]:.9e}", f"slope_{band} 1 {-slope[1]:.9e}"]
    return "\n".join(lines) + "\n"


def test_trim_figures_read_each_band_from_the_log_with_its_own_tuning():
    from benches import model as bench
    taps = [0.36, 0.44, 0.52]
    # ln f rises 1 /V at Vmid in band 3 and 2 /V in band 4 (the parabola through f = e^(k v))
    curves = {3: (taps, [1e9 * np.exp(v) for v in taps]), 4: (taps, [1e9 * np.exp(2 * v) for v in taps])}
    figures = bench.trim_figures(trim_log(), curves, 0.70)
    assert figures[3][1] == pytest.approx(0.5, rel=1e-2) and figures[4][1] == pytest.approx(1.0, rel=1e-2)
    assert figures[4][0][list(bench.TRIM_STEP_CODES).index(63)] == pytest.approx(0.01, rel=1e-2)
    for garbled in (trim_log(bands=(3,)), trim_log().replace("trim_4 80 ", "trim_4 79 "),
                    trim_log() + "trim_4 80 -1e-4\n", trim_log().replace("slope_4 1 ", "slope_4 2 "),
                    trim_log().replace("trim_3 16 -", "trim_3 16 -1")):
        with pytest.raises(MeasurementError):
            bench.trim_figures(garbled, curves, 0.70)


# band search on the tuning it needs

def full_and_weighed(curves, ratios):
    """The bands that band search weighs for RATIOS, found as the bench finds them from Vmid alone."""
    from benches import model as bench
    vmid = {b: c[1][1] for b, c in curves.items()}
    spans = {}
    while True:
        wanted = bench.weighed_bands(vmid, spans, ratios)
        if not wanted:
            return spans
        spans.update({b: (curves[b][1][0], curves[b][1][2]) for b in wanted})


@pytest.mark.parametrize("seed", range(6))
def test_band_search_on_the_weighed_bands_picks_what_it_picks_on_every_band(seed):
    from model import pll
    rng = np.random.default_rng(seed)
    taps = [0.36, 0.44, 0.52]
    curves = {}
    for band in range(8):
        mid = 2.0e9 * (1.16 + 0.04 * rng.standard_normal()) ** band
        gain = mid * rng.uniform(0.6, 1.6)
        curves[band] = (taps, [mid - 0.08 * gain * rng.uniform(0.8, 1.2), mid, mid + 0.08 * gain * rng.uniform(0.8, 1.2)])
    ratios = range(12, 19)
    spans = full_and_weighed(curves, ratios)
    subset = {b: curves[b] for b in spans}
    for n in ratios:
        try:
            full = pll.calibrate(curves, n, 0.70)
        except ValueError:
            with pytest.raises(ValueError):
                pll.calibrate(subset, n, 0.70)
            continue
        assert pll.calibrate(subset, n, 0.70) == full


def test_the_plan_s_bands_need_the_spans_of_the_calibrated_bands_alone():
    from model import pll
    from tests.test_pll import geometric_bands
    taps = [0.36, 0.44, 0.52]
    curves = {b: (taps, [c(v) for v in taps]) for b, c in pll.as_curves(geometric_bands()).items()}
    spans = full_and_weighed(curves, range(12, 19))
    assert sorted(spans) == sorted({pll.calibrate(curves, n, 0.70).band for n in range(12, 19)})
    assert len(spans) == 4


def test_weighed_bands_take_the_nearest_at_vmid_first_and_the_next_when_it_does_not_hold():
    from benches import model as bench
    vmid = {0: 2.9e9, 1: 3.3e9, 2: 3.8e9}
    assert bench.weighed_bands(vmid, {}, [13]) == {1}
    # band 1 does not reach 3.25 GHz at V1..V2: band 0 is weighed next, then nothing more
    assert bench.weighed_bands(vmid, {1: (3.26e9, 3.4e9)}, [13]) == {0}
    assert bench.weighed_bands(vmid, {1: (3.26e9, 3.4e9), 0: (2.7e9, 3.1e9)}, [13]) == {2}
    assert bench.weighed_bands(vmid, {1: (3.1e9, 3.4e9)}, [13]) == set()
    assert bench.weighed_bands(vmid, {b: (1e9, 1.1e9) for b in vmid}, [13]) == set()


# the gain bench

def test_the_gain_bench_s_bandwidth_and_margin_are_the_model_bench_s():
    from benches import model as bench
    from model import pll
    from tests.test_centring_model import bench_inputs
    m = bench_inputs()
    corner = {"vdd": 0.70, "rscale": 1.0, "cscale": 1.0}
    figures = bench.gain_report(m, corner)
    bw = [value for name, value in figures if name == "bw_mhz"]
    pm = [value for name, value in figures if name == "pm_deg"]
    points = pll.loop_figures(m["curves"], 0.70, iu=m["icp"] / 11, filt=m["filter"], centring=bench.CENTRING)
    assert bw == pytest.approx([points[n].bw_hz / 1e6 for n in range(12, 19)], rel=1e-12)
    assert pm == pytest.approx([points[n].pm_deg for n in range(12, 19)], rel=1e-12)
    assert len(bw) == len(pm) == 7 and all(7 < b < 13 for b in bw)
    # half the pump current: the fault that the bench must catch
    halved = dict(bench.gain_report(dict(m, icp=m["icp"] / 2), corner))
    low = min(value for name, value in bench.gain_report(dict(m, icp=m["icp"] / 2), corner) if name == "bw_mhz")
    assert low < 7 and halved["icp_ua"] == pytest.approx(20)


def test_the_plan_s_trim_step_moves_no_loop_figure_lock_run_or_centring_figure(monkeypatch, tmp_path):
    from benches import model as bench
    from model import pll
    from model.loop import Centring
    from tests.test_centring_model import bench_inputs, bench_moves
    m = bench_inputs()
    corner = {"name": "tt", "vdd": 0.70, "temp": 25.0, "rscale": 1.0, "cscale": 1.0}

    def figures():
        lock = pll.lock_time(m["curves"], 18, 0.70, iu=m["icp"] / 11, filt=m["filter"], centring=bench.CENTRING,
                             start_error_s=-0.4 / 250e6)
        return (bench.gain_report(m, corner), bench.centring_report(m, corner, bench_moves(m), tmp_path),
                lock.lock_us, lock.errors_s.tolist())

    planned = figures()
    monkeypatch.setattr(bench, "CENTRING", Centring(3 * bench.CENTRING.step))
    assert figures() == planned
    assert planned[2] is not None


def test_band_tuning_runs_every_band_at_vmid_then_the_weighed_spans_with_guesses_under_each_frequency(monkeypatch,
                                                                                                         tmp_path):
    from benches import model as bench
    from model import pll
    from tests.test_pll import geometric_bands
    bands = pll.as_curves(geometric_bands(vdd=0.665))
    runs = []

    def tune(head, ic, vdd, band, volts, folder, guess=None):
        f = bands[band](volts) * 0.8          # the slow corner's ring
        runs.append((band, round(volts, 4), guess, f))
        return {"f": f, "idd": 1e-3}

    monkeypatch.setattr(bench, "tune", tune)
    tuning, vmid = bench.band_tuning(["* head"], "* ic", 0.665, tmp_path)
    v1, mid, v2 = (round(v, 4) for v in bench.design.presets(0.665))
    assert [(b, v) for b, v, _, _ in runs[:8]] == [(b, mid) for b in range(8)]
    assert sorted(vmid) == list(range(8)) and vmid[3] == pytest.approx(0.8 * bands[3](0.665 * 44 / 70))
    curves = {b: (list(bench.design.presets(0.665)), [p["f"] for p in points]) for b, points in tuning.items()}
    assert sorted(tuning) == sorted({pll.calibrate(curves, n, 0.665).band for n in range(12, 19)})
    assert len(runs) == 8 + 2 * len(tuning) and {v for b, v, _, _ in runs[8:]} == {v1, v2}
    # a guess over its frequency makes a second run
    assert all(guess < f for _, _, guess, f in runs)


def test_pfd_on_time_reads_the_last_reference_cycle_alone(tmp_path):
    from benches import model as bench
    tref = 4e-9
    t = np.arange(0, 0.5e-9 + 2 * tref, 1e-12)

    def pulses(widths):
        v = np.zeros_like(t)
        for k, width in enumerate(widths):
            edge = 0.5e-9 + k * tref + 30e-12
            v[(t >= edge) & (t < edge + width)] = 0.7
        return v

    up, dn = pulses([80e-12, 50e-12]), pulses([90e-12, 60e-12])
    rows = "\n".join(f" {a:.6e} {b:.4f} {c:.4f}" for a, b, c in zip(t, up, dn))
    (tmp_path / "pfd.dat").write_text(" time v(up) v(dn)\n" + rows + "\n")
    assert bench.pfd_on_time(tmp_path / "pfd.dat", 0.7) == pytest.approx(55e-12, abs=1.5e-12)
    (tmp_path / "up.dat").write_text(" time v(up)\n" + "\n".join(f" {a:.6e} {b:.4f}" for a, b in zip(t, up)) + "\n")
    (tmp_path / "flat.dat").write_text(" time v(up) v(dn)\n" + "\n".join(f" {a:.6e} {b:.4f} 0" for a, b in zip(t, up)) + "\n")
    for name in ("up.dat", "flat.dat"):
        with pytest.raises(MeasurementError):
            bench.pfd_on_time(tmp_path / name, 0.7)


def test_window_mean_is_exact_between_samples_and_refuses_a_window_outside_the_run():
    t = np.arange(0, 3e-9, 1e-12) + 0.37e-12
    v = 0.32 + 0.05 * np.sin(2 * np.pi * F0 * t)
    # four whole cycles from a point between samples: the offset alone, to well under a microvolt
    start = 0.5e-9 + 0.3e-12
    assert measure.window_mean(t, v, start, start + 4 * T0) == pytest.approx(0.32, abs=2e-7)
    assert measure.window_mean(t, 2 * v, start, start + 4 * T0) == pytest.approx(0.64, abs=4e-7)
    ramp = 1e9 * t
    assert measure.window_mean(t, ramp, 1e-9, 2e-9) == pytest.approx(1.5, rel=1e-9)
    for window in ((0.0, 1e-9), (1e-9, 4e-9), (2e-9, 1e-9)):
        with pytest.raises(MeasurementError):
            measure.window_mean(t, v, *window)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, v[:-1], 1e-9, 2e-9)


def test_inject_figures_read_the_bias_lines_over_whole_cycles(tmp_path):
    from benches import model as bench
    t = np.arange(0, bench.INJECT_START + 10 * T0, 1e-12) + 0.4e-12
    diff = np.sin(2 * np.pi * F0 * t)
    vbn = 0.32 + 0.02 * np.sin(2 * np.pi * F0 * t + 0.5)
    rows = "\n".join(f" {a:.9e} {b / 2:.9f} {-b / 2:.9f} {c:.9f} 0.4177" for a, b, c in zip(t, diff, vbn))
    (tmp_path / "inject.dat").write_text(" time v(o0p) v(o0n) v(vbn) v(vbp)\n" + rows + "\n")
    f, mean_n, mean_p = bench.inject_figures(tmp_path / "inject.dat")
    assert f == pytest.approx(F0, rel=1e-6)
    assert mean_n == pytest.approx(0.32, abs=1e-6) and mean_p == pytest.approx(0.4177, abs=1e-9)


def test_the_kicks_step_through_the_ring_s_own_cycle_and_the_run_ends_after_the_last_window():
    import re
    from benches import model as bench
    period = 1 / 4.4956e9
    deck = bench.kick_deck(["* head"], "* ic", 0.735, 4, 0.40, period, bench.KICK_CHARGE)
    peaks = [float(t) for t, i in re.findall(r"(\S+) (\S+)", deck.split("PWL(")[1].split(")")[0]) if float(i) > 0]
    assert len(peaks) == bench.KICKS
    assert np.diff(peaks) == pytest.approx(np.full(bench.KICKS - 1, (2 + 1 / bench.KICKS) * period), rel=1e-5)
    # one kick a phase step of 1/KICKS of the ring's cycle: every phase once
    phases = np.sort(((np.array(peaks) - peaks[0]) / period) % 1.0)
    assert np.diff(phases) == pytest.approx(np.full(bench.KICKS - 1, 1 / bench.KICKS), abs=1e-4)
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+)", deck).group(1))
    assert stop == pytest.approx(peaks[-1] + (bench.KICK_SPACING + 0.25) * period, rel=1e-5)
    assert bench.KICK_SPACING - bench.KICK_SETTLE - 0.25 >= 0.5
    clean = bench.kick_deck(["* head"], "* ic", 0.735, 4, 0.40, period, 0.0)
    assert re.findall(r"(\S+) 0\.0+e\+00", clean.split("PWL(")[1])[:3] == [f"{t:.6e}" for t in peaks[:3]]


def noise_folder(tmp_path, whites, bad=None, level=3.6e-9):
    for i, white in enumerate(whites):
        for tag in "pnd":
            value = level if (i, tag) == bad else white
            (tmp_path / f"noise_{i}_{tag}.dat").write_text(f" frequency onoise_spectrum\n 1e3 {white * 10:.4e}\n 1e9 {value:.4e}\n")
    return tmp_path


def test_noise_outliers_find_a_failed_bias_point_in_any_place_and_output(tmp_path):
    from benches import model as bench
    whites = [2e-11 * (1 + 0.3 * np.sin(k)) for k in range(16)]
    tmp = tmp_path
    assert bench.noise_outliers(noise_folder(tmp, whites), 16) == []
    for bad in ((14, "p"), (0, "d"), (7, "n")):
        assert bench.noise_outliers(noise_folder(tmp, whites, bad), 16) == [bad[0]]
    # five times the median is a bias point's own noise, not a failure
    assert bench.noise_outliers(noise_folder(tmp, whites, (3, "p"), 5 * np.median(whites)), 16) == []
    for garbled in (float("nan"), 0.0):
        with pytest.raises(MeasurementError):
            bench.noise_outliers(noise_folder(tmp, whites, (2, "n"), garbled), 16)
    with pytest.raises(MeasurementError):
        bench.noise_outliers(tmp, 17)


def test_bias_points_are_spread_evenly_over_one_cycle_and_move_together(tmp_path):
    from benches import model as bench
    t = np.arange(0, 3e-9, 0.5e-12)
    phase = 2 * np.pi * F0 * t
    cols = {f"v(o{k}{s})": 0.2 + 0.15 * np.sin(phase - k * np.pi / 4 + (np.pi if s == "n" else 0)) for k in range(4) for s in "pn"}
    cols.update({"v(vbn)": 0.32 + 0 * t, "v(vbp)": 0.42 + 0 * t})
    names = list(cols)
    rows = "\n".join(" ".join([f" {x:.6e}", *(f"{cols[n][i]:.6f}" for n in names)]) for i, x in enumerate(t))
    (tmp_path / "ring.dat").write_text(" time " + " ".join(names) + "\n" + rows + "\n")
    kicks = [bench.ISF_START + 3.2 * T0]
    phases, points = bench.bias_points(tmp_path / "ring.dat", kicks)
    assert phases == pytest.approx((np.arange(16) + 0.5) / 16)
    # o0p - o0n = 0.3 sin: at phase 0.5/16 of the cycle after its rising crossing
    assert points[0]["o0p"] - points[0]["o0n"] == pytest.approx(0.3 * np.sin(2 * np.pi * 0.5 / 16), abs=2e-3)
    shifted, moved = bench.bias_points(tmp_path / "ring.dat", kicks, 1 / 64)
    assert np.diff(shifted) == pytest.approx(np.full(15, 1 / 16)) and shifted[0] == pytest.approx(0.5 / 16 + 1 / 64)
    assert moved[0]["o0p"] - moved[0]["o0n"] == pytest.approx(0.3 * np.sin(2 * np.pi * (0.5 / 16 + 1 / 64)), abs=2e-3)


# lock runs: the tuning up to vdd and the figures of every start

def test_rail_tuning_runs_each_calibrated_band_at_vdd_guessed_from_its_last_point(monkeypatch, tmp_path):
    from benches import model as bench
    from tests.test_centring_model import bench_inputs
    m = bench_inputs()
    runs = []

    def tune(head, ic, vdd, band, volts, folder, guess=None):
        runs.append((band, volts, guess, folder.name))
        return {"f": 1.1 * guess, "idd": 1e-3}

    monkeypatch.setattr(bench, "tune", tune)
    rail = bench.rail_tuning(["* head"], "* ic", 0.70, tmp_path, m["curves"])
    bands = bench.calibrated_bands(m["curves"], 0.70)
    assert sorted(rail) == bands and len(runs) == len(bands)
    for band, volts, guess, name in runs:
        assert volts == 0.70 and guess == m["curves"][band][1][-1] and name == f"tune_b{band}_vdd"
        assert rail[band] == pytest.approx(1.1 * guess)


def test_lock_curves_carry_each_rail_band_on_to_vdd_and_leave_calibration_alone():
    from benches import model as bench
    from model import pll
    from tests.test_centring_model import bench_inputs
    m = bench_inputs()
    rail = {3: 4.2e9, 4: 4.9e9}
    curves = bench.lock_curves(m["curves"], rail, 0.70)
    assert curves[3][0][-1] == 0.70 and curves[3][1][-1] == 4.2e9 and len(curves[3][0]) == 4
    assert curves[5] == m["curves"][5]
    # halfway from V2 (0.52 V) to vdd: halfway in frequency
    v2, f2 = m["curves"][4][0][-1], m["curves"][4][1][-1]
    assert pll.Curve(*curves[4])((v2 + 0.70) / 2) == pytest.approx((f2 + 4.9e9) / 2)
    for n in range(12, 19):
        assert pll.calibrate(curves, n, 0.70) == pll.calibrate(m["curves"], n, 0.70)
    for garbled in ({9: 4e9}, {3: float("nan")}, {3: -1.0}, {3: "4.2 GHz"}):
        with pytest.raises(bench.measure.MeasurementError):
            bench.lock_curves(m["curves"], garbled, 0.70)
    with pytest.raises(bench.measure.MeasurementError):
        bench.lock_curves(curves, rail, 0.70)     # already tuned to vdd


def lock_run(n, lock, settle, slips, start=-1e-9):
    from model import pll
    return pll.LockRun(n, 4, 3, "vmid", 0.44, start, lock, False, None, None, settle, slips)


def test_lock_report_takes_the_worst_start_at_each_ratio_and_of_all_in_either_order():
    from benches import model as bench
    quick, slow = lock_run(12, 1.156, 0.5, 0, -3e-9), lock_run(12, 1.3, 0.7, 1, -2e-9)
    other = [lock_run(13, 1.156, 0.9, 0, -1e-9), lock_run(13, 1.2, 0.6, 0, -0.5e-9)]
    for runs in ([quick, slow], [slow, quick]):
        for late in (other, other[::-1]):
            printed = bench.lock_report({12: runs, 13: late}, "vdd_", "from vdd")
            values = {}
            for name, value in printed:
                values.setdefault(name, []).append(value)
            assert values["vdd_lock_us"] == [1.3, 1.2] and values["vdd_settle_us"] == [0.7, 0.9]
            assert values["vdd_start_slips"] == [1, 0]
            assert values["vdd_worst_start_n12_ns"] == [pytest.approx(-2.0)]
            assert values["vdd_worst_start_n13_ns"] == [pytest.approx(-0.5)]
            assert values["vdd_worst_start_n"] == [12] and values["vdd_worst_start_slips"] == [1]
            assert values["vdd_starts"] == [2] and values["vdd_settle_slowest_us"] == [0.9]


def test_lock_report_fails_on_a_run_that_never_locks_or_never_settles_and_on_no_runs():
    from benches import model as bench
    good = lock_run(12, 1.156, 0.5, 0)
    for bad in (lock_run(12, None, 0.5, 0), lock_run(12, 1.156, None, 0)):
        for runs in ([good, bad], [bad, good]):
            with pytest.raises(bench.measure.MeasurementError):
                bench.lock_report({12: runs}, "", "from the tap")
    with pytest.raises(bench.measure.MeasurementError):
        bench.lock_report({12: []}, "", "from the tap")
    with pytest.raises(ValueError):
        bench.lock_report({}, "", "from the tap")


def test_the_bench_s_lock_runs_count_from_the_end_of_calibration_and_a_weak_pump_moves_them():
    from benches import model as bench
    from model import pll
    from tests.test_centring_model import bench_inputs
    m = bench_inputs()
    options = dict(filt=m["filter"], centring=bench.CENTRING, starts=16, ratios=(15,))
    own = pll.lock_times(m["curves"], 0.70, iu=m["icp"] / 11, **options)
    tenth = pll.lock_times(m["curves"], 0.70, iu=m["icp"] / 110, **options)
    own, tenth = dict(bench.lock_report(own, "", "own")), dict(bench.lock_report(tenth, "", "tenth"))
    assert own["lock_us"] >= 1.156 - 1e-9 and own["start_slips"] == 0
    assert tenth["lock_us"] > own["lock_us"] and tenth["settle_us"] > 3 * own["settle_us"]
