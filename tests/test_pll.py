"""Tests of the phase-domain model against cases with known answers."""

import math

import pytest

from model import design
from model.pll import Plant, design_filter

TREF = 1 / design.FREF_HZ
N = 18
TARGET = N * design.FREF_HZ


def flat(hz):
    return {0: ([0.3, 0.5], [hz, hz])}


def sloped(kvco=5e9, v_lock=0.45):
    volts = [0.30, 0.60]
    return {0: (volts, [TARGET + kvco * (v - v_lock) for v in volts])}


def released(curves, volts=0.45, **options):
    plant = Plant(curves, **options)
    plant.band, plant.ndiv, plant.code = 0, N, 4
    plant.vctrl = plant.vz = volts
    plant.pre_en, plant.cp_en = 0, 1
    return plant


# plant: edges and divider

def test_edges_fall_at_the_oscillator_phase_over_n():
    plant = released(flat(2 * TARGET))
    plant.cp_en = 0
    edges = [plant.period() for _ in range(3)]
    assert sum(len(e) for e in edges) in (5, 6) and len(edges[1]) == 2
    assert edges[1][1] - edges[1][0] == pytest.approx(TREF / 2, rel=1e-9)


def test_start_error_places_the_next_edge():
    for error in (0.7e-9, -0.7e-9):
        plant = released(flat(TARGET))
        plant.cp_en = 0
        plant.set_start_error(error)
        edges = plant.period()
        assert edges == [pytest.approx(error % TREF, abs=1e-15)]


# plant: pump and filter

def test_lagging_fb_pumps_up_and_leading_fb_pumps_down():
    # released at mid-period, the PFD sees both edges of the first pair whatever their order
    for error, sign in ((0.3e-9, 1), (-0.3e-9, -1)):
        plant = released(sloped())
        plant.release = TREF / 2
        plant.set_start_error(error)
        f0 = plant.frequency()
        plant.period()
        plant.period()
        assert sign * (plant.vctrl - 0.45) > 1e-4
        assert sign * (plant.frequency() - f0) > 0
        assert (plant.vctrl - 0.45) * sign < 2 * 3.5e-6 * 12 * 0.35e-9 / design_filter().c2


def test_release_before_the_reference_edge_sees_it():
    plant = released(sloped())
    plant.set_start_error(0.3e-9)
    plant.period()
    assert plant.vctrl > 0.45 and plant.pfd == 0

    # a PFD released after the reference edge first sees fb: down until the next reference edge
    late = released(sloped())
    late.release = 0.1e-9
    late.set_start_error(0.3e-9)
    late.period()
    assert late.vctrl < 0.45 and late.pfd == -1


def test_a_known_charge_gives_the_known_voltage_step():
    # flat tuning keeps the error: each period carries Icp * 0.5 ns = 42 uA * 0.5 ns = 21 fC
    plant = released(flat(TARGET), volts=0.40)
    plant.set_start_error(0.5e-9)
    filt, icp = design_filter(), 3.5e-6 * 12
    ct = filt.c1 + filt.c2
    plant.period()

    # one period, in closed form
    d_pumped = icp * filt.tp / filt.c2 * (1 - math.exp(-0.5e-9 / filt.tp))
    d_end = d_pumped * math.exp(-(TREF - 0.5e-9) / filt.tp)
    assert plant.vctrl == pytest.approx(0.40 + (icp * 0.5e-9 + filt.c1 * d_end) / ct, abs=1e-9)
    assert plant.vctrl - plant.vz == pytest.approx(d_end, rel=1e-6)

    # the charge once it has shared out over C1 and C2: 21 fC / 31.9 pF = 0.658 mV a period
    for _ in range(99):
        plant.period()
    charge = filt.c1 * plant.vz + filt.c2 * plant.vctrl - ct * 0.40
    assert charge == pytest.approx(100 * 21e-15, rel=1e-6)
    assert charge / ct / 100 == pytest.approx(0.658e-3, rel=2e-3)


def test_pump_code_and_supply_scale_the_current():
    plant = Plant(flat(TARGET), vdd=0.735, rscale=1.2)
    plant.code = 7
    assert plant.icp == pytest.approx(3.5e-6 * 0.735 / 0.70 / 1.2 * 15)
    assert Plant(flat(TARGET), iu=1e-6).icp == pytest.approx(12e-6)


# plant: clamp, preset, held PFD

def test_frequency_holds_at_the_curve_ends_so_a_rail_is_a_state():
    curves = {0: ([0.35, 0.45, 0.50], [3.9e9, 4.2e9, 4.4e9])}
    plant = released(curves, volts=0.48)
    assert plant.frequency(0.30) == 3.9e9 and plant.frequency(0.70) == 4.4e9
    for _ in range(400):
        plant.period()
    assert plant.vctrl == pytest.approx(0.70, abs=1e-6)
    assert plant.frequency() == 4.4e9
    assert plant.pfd >= 0


def test_preset_holds_the_tap_at_the_corner_supply():
    plant = Plant(sloped(), vdd=0.665)
    plant.ndiv, plant.band, plant.cp_en = N, 0, 1
    v1, vmid, v2 = design.presets(0.665)
    for sel, tap in ((0, vmid), (1, v1), (2, v2), (3, vmid)):
        plant.pre_sel = sel
        for _ in range(3):
            plant.period()
        assert plant.vctrl == plant.vz == pytest.approx(tap)


def test_pfd_held_in_reset_moves_no_charge():
    plant = released(sloped(), volts=0.42)
    plant.cp_en = 0
    plant.set_start_error(1e-9)
    for _ in range(20):
        assert len(plant.period()) == 1
    assert plant.vctrl == pytest.approx(0.42, abs=1e-12) and plant.pfd == 0


def test_pfd_keeps_its_state_across_periods_and_detects_frequency():
    # fb at 1/2.3 of the reference rate (some periods with no fb edge): the pump only raises the charge
    filt = design_filter()

    def charge(plant):
        return filt.c1 * plant.vz + filt.c2 * plant.vctrl

    slow = released(flat(TARGET / 2.3), volts=0.40)
    last = charge(slow)
    for k in range(8):
        slow.period()
        assert charge(slow) > last and slow.pfd >= 0
        last = charge(slow)

    # the first reference edge gives one up pulse before the first fb edge
    fast = released(flat(TARGET * 2.3), volts=0.40)
    fast.period()
    last = charge(fast)
    for k in range(8):
        fast.period()
        assert charge(fast) < last and fast.pfd == -1
        last = charge(fast)
