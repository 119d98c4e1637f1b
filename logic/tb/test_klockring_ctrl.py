"""klockring_ctrl closed around the model's plant, one reference period at a time."""

import json
import os
import sys
import traceback
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Deposit
from cocotb.triggers import Event, FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import design  # noqa: E402
from model.pll import RELEASE_AFTER_EDGE, Curve, Plant, TrimLag  # noqa: E402
import case_list as cases  # noqa: E402
import expect  # noqa: E402

FREF = design.FREF_HZ
REF_PERIOD_PS = round(1e12 / FREF)
OUTPUTS = cases.OUTPUTS
RESET_VALUES = {"ndiv": design.N_RESET, "band": 4, "icp": 4, "cp_en": 0, "pre_en": 1, "pre_sel": 0,
                "lock": 0, "lol": 0, "band_fail": 0, "cal_fail": 0, "reg_rdata": 0, "trim": design.TRIM_PRESET}

# Registers
NDIV, STATUS, LOOP, CAL_COUNT, LOCK_DIFF, TRIM = range(6)
STATUS_LOL, STATUS_WRITE_ERROR = 1 << 1, 1 << 4
SEARCH_MID_STATE, PICK_STATE, SPAN_V1_STATE, SPAN_V2_STATE, CALIBRATE_STATE, PRESET_STATE = 2, 3, 4, 5, 6, 7
RUN_STATE, NO_BAND_STATE, TRIM_WAIT_STATE = 8, 9, 10

# The plant's frequency moves by this fraction per trim step (the trim's design step, about 1 %)
TRIM_STEP = 0.01

# A case that does not test the trim's wait cuts it to SHORT_WAIT cycles once the plant's reference
# filter has settled to within SETTLED_CODES of the trim, because the wait then changes nothing that
# the plant sees. The reset and restart cases of the wait run it whole.
SHORT_WAIT = 16
SETTLED_CODES = 1e-3

# Limits, in reference cycles
WINDOW = design.CAL_M + 32 + 4                  # one count with its settling wait
SEARCH_LIMIT = (design.BANDS + 2 * design.BANDS) * WINDOW + 100
LOCK_LIMIT = 750                                # 3 us, the specification's lock time
# The shortest band search: a count in every band and at V1 and V2 of one, each with its settling wait
SEARCH_LEAST = (design.BANDS + 2) * (design.CAL_M + expect.logic_parameters()["SETTLE_CYCLES"])
ACQUIRE_LIMIT = expect.logic_parameters()["ACQUIRE_CYCLES"]
HOLD = 512
FB_HIGH_CYCLES = 2                              # the divider's fb is high for two or three ring cycles
FREQUENCY_TOLERANCE = 2e-3

# The clock and plant loop of the case that runs now; a new case stops them
_running = []
_failed = []


def curve_file(corner):
    return expect.load_curves(ROOT / "tests" / "cases" / f"band_curves_{corner}.json")


def record(name, failures, **info):
    """Appends one case's result to the file that benches/logic.py reads."""
    if name not in cases.CASES:
        failures = failures + [f"case {name} is not in the bench's case list"]
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps({"case": name, "failures": failures, **info}) + "\n")
    for failure in failures:
        cocotb.log.error(f"{name}: {failure}")
    cocotb.log.info(f"{name}: {'pass' if not failures else 'FAIL'} {info}")


class Harness:
    """The DUT and the plant: each reference edge, the DUT's outputs set the plant's inputs, and the
    plant's period gives the fb edges that the bench drives into fb_clk."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.plant = Plant(case["curves"], vdd=case["vdd"], rscale=case["rscale"], cscale=case["cscale"])
        # cp_en leaves its flop after the reference edge, so the PFD first sees the edges after it
        self.plant.release = RELEASE_AFTER_EDGE
        self.cycle = 0
        self.outputs = {}
        self.unknown = set()
        self.samples = []
        self.keep_samples = False
        self.on_cycle = []
        self._tick = Event()
        self.scale = 1.0                # the plant's frequency scale before the trim
        self.trim_step = TRIM_STEP
        self.trim_lag = TrimLag(design.trim_filter_s(case["rscale"], case["cscale"]))
        self.whole_wait = False
        self.comparator = None          # (hi, lo) forced, in place of the plant's vctrl against the thresholds
        self.dead_bands = set()         # bands whose oscillator gives no edges
        self.releases = []              # the filter's charge across each period that raised cp_en
        self.last_cp_en = 0

    async def start(self, reset_cycles=4):
        await self.begin()
        await self.cycles(reset_cycles)
        await self.release()

    async def begin(self):
        """Inputs driven, rst_n asserted, the clock and the plant running."""
        dut = self.dut
        while _running:
            _running.pop().cancel()
        await Timer(1, unit="ps")               # out of a read-only phase that the last case ended in
        dut.rst_n.value = 0
        dut.fb_clk.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.centre_hi.value = 0
        dut.centre_lo.value = 0
        _running.append(Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start())
        _running.append(cocotb.start_soon(self._loop()))

    async def release(self):
        await FallingEdge(self.dut.ref_clk)
        self.dut.rst_n.value = 1
        # the reset synchronizer holds the registers for two more edges
        await self.cycles(3)

    def sample(self):
        values, raw = {}, {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            raw[name] = str(value)
            if value.is_resolvable:
                values[name] = int(value)
            else:
                self.unknown.add(name)
        if self.keep_samples:
            self.samples.append(raw)
        return values

    async def _loop(self):
        plant = self.plant
        while True:
            await RisingEdge(self.dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            self.outputs = self.sample()
            out = self.outputs
            plant.band = out.get("band", plant.band)
            plant.code = out.get("icp", plant.code)
            plant.ndiv = out.get("ndiv", plant.ndiv)
            plant.cp_en = out.get("cp_en", 0)
            plant.pre_en = out.get("pre_en", 1)
            plant.pre_sel = out.get("pre_sel", 0)
            for hook in self.on_cycle:
                hook(self)
            trim = out.get("trim", design.TRIM_PRESET)
            plant.freq_scale = self.scale * (1 + self.trim_step * (self.trim_lag.level - design.TRIM_PRESET))
            if plant.band in self.dead_bands:
                plant.freq_scale = 0.0
            self.trim_lag.advance(trim)
            if not self.whole_wait and out.get("cp_en") == 0 and abs(self.trim_lag.level - trim) < SETTLED_CODES:
                self._shorten_wait()
            low, high = design.centre_thresholds(plant.vdd)
            levels = self.comparator or (int(plant.vctrl > high), int(plant.vctrl < low))
            cocotb.start_soon(self._compare(*levels))
            rising = plant.cp_en == 1 and self.last_cp_en == 0
            self.last_cp_en = plant.cp_en
            charge = self.charge()
            edges = plant.period()
            if rising:
                self.releases.append({"cycle": self.cycle, "before": charge, "after": self.charge(),
                                      "edges": len(edges)})
            if edges:
                width_ps = max(1, round(FB_HIGH_CYCLES / plant.frequency() * 1e12))
            for edge in edges:
                cocotb.start_soon(self._pulse(max(1, round(edge * 1e12)), width_ps))
            tick, self._tick = self._tick, Event()
            tick.set()

    def charge(self):
        """The filter's charge, C1 vz + C2 vctrl."""
        filt = self.plant.filt
        return filt.c1 * self.plant.vz + filt.c2 * self.plant.vctrl

    def sequencer(self, name):
        """An internal register of the sequencer, or None while it is unknown."""
        value = getattr(self.dut.sequencer, name).value
        return int(value) if value.is_resolvable else None

    def _shorten_wait(self):
        sequencer = self.dut.sequencer
        state, left = sequencer.state.value, sequencer.trim_wait.value
        if state.is_resolvable and int(state) == TRIM_WAIT_STATE and left.is_resolvable and int(left) > SHORT_WAIT:
            cocotb.start_soon(self._deposit(sequencer.trim_wait, SHORT_WAIT))

    async def _deposit(self, signal, value):
        await Timer(1, unit="ps")
        signal.value = Deposit(value)

    async def _compare(self, hi, lo):
        await Timer(1, unit="ps")
        self.dut.centre_hi.value = hi
        self.dut.centre_lo.value = lo

    async def _pulse(self, delay_ps, width_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.fb_clk.value = 1
        await Timer(width_ps, unit="ps")
        self.dut.fb_clk.value = 0

    async def cycles(self, count):
        for _ in range(count):
            await self._tick.wait()

    async def wait_for(self, condition, limit):
        """Reference cycles until CONDITION(outputs) holds, or None after LIMIT."""
        for k in range(1, limit + 1):
            await self._tick.wait()
            if condition(self.outputs):
                return k
        return None

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0

    async def write_when(self, address, data, ready, limit):
        """Writes on the first reference edge before which READY(harness) holds, looked at on each
        falling edge; the cycles waited, or None after LIMIT."""
        dut = self.dut
        for k in range(limit):
            await FallingEdge(dut.ref_clk)
            if ready(self):
                dut.reg_addr.value = address
                dut.reg_wdata.value = data
                dut.reg_we.value = 1
                await FallingEdge(dut.ref_clk)
                dut.reg_we.value = 0
                return k
        return None

    async def write_then_read(self, address, data, read_address):
        """A write, then a read of READ_ADDRESS on the next cycle, the first the port allows."""
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.ref_clk)
        dut.reg_we.value = 0
        dut.reg_addr.value = read_address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"register {read_address} reads {value}")
        return int(value)

    def watch(self, *names):
        """From now on, (cycle, {name: value}) of NAMES at every reference edge."""
        seen = []
        self.on_cycle.append(lambda h: seen.append((h.cycle, {k: h.outputs.get(k) for k in names})))
        return seen

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"register {address} reads {value}")
        return int(value)

    def fb_ratio_error(self, n):
        return self.plant.frequency() / (n * FREF) - 1


async def acquire(h, n, failures, scale=1.0, label="", limit=SEARCH_LIMIT, bands=None):
    """From a (re)start to lock at ratio N: the release within LIMIT cycles, its band (among BANDS'
    curves, every band's if None), code and tap, then lock and a hold. Returns what the release set,
    or None when the loop was never released."""
    case = h.case
    cycles = await h.wait_for(lambda o: o.get("cp_en") == 1 or o.get("band_fail") == 1, limit)
    out = dict(h.outputs)
    if cycles is None or out.get("cp_en") != 1:
        failures.append(f"{label}no release within {limit} cycles (band_fail {out.get('band_fail')})")
        return None
    release = {"band": out["band"], "code": out["icp"], "tap": out["pre_sel"], "cal_fail": out["cal_fail"],
               "search_cycles": cycles}

    curves = case["curves"] if bands is None else {b: case["curves"][b] for b in bands}
    search = expect.expected_search(curves, n, case["vdd"], scale)
    if out["band"] not in search.bands:
        failures.append(f"{label}band {out['band']}, expected one of {sorted(search.bands)}")
        return release
    calibration = expect.expected_calibration(case["curves"][out["band"]], n, case["vdd"], scale)
    release["dcount"] = calibration.dcount
    if out["icp"] not in calibration.codes:
        failures.append(f"{label}code {out['icp']}, expected one of {sorted(calibration.codes)} "
                        f"(CAL_K/dcount - 8 = {calibration.ideal:.2f})")
    if bool(out["cal_fail"]) not in calibration.clamped:
        failures.append(f"{label}cal_fail {out['cal_fail']} at CAL_K/dcount - 8 = {calibration.ideal:.2f}")
    if out["pre_sel"] not in calibration.taps:
        failures.append(f"{label}release tap {out['pre_sel']}, expected one of {sorted(calibration.taps)}")

    lock = await h.wait_for(lambda o: o.get("lock") == 1, LOCK_LIMIT)
    if lock is None:
        failures.append(f"{label}no lock within {LOCK_LIMIT} cycles of the release")
        return release
    release["lock_cycles"] = lock
    lol = h.outputs.get("lol")
    dropped = await h.wait_for(lambda o: o.get("lock") != 1 or o.get("lol") != lol, HOLD)
    if dropped is not None:
        failures.append(f"{label}lock dropped {dropped} cycles after it was declared")
    error = h.fb_ratio_error(n)
    if abs(error) > FREQUENCY_TOLERANCE:
        failures.append(f"{label}fb frequency {error * 100:+.3f} % off the reference in lock")
    return release


async def started(dut, corner):
    h = Harness(dut, curve_file(corner))
    await h.start()
    return h


async def run_case(name, body):
    failures, info = [], {}
    try:
        await body(failures, info)
    except Exception as error:          # a crash is a failure of the case, and the next case still runs
        failures.append(f"crashed: {error!r}")
        cocotb.log.error(traceback.format_exc())
    record(name, failures, **info)
    if failures:
        _failed.append(name)
    return failures


def bench_test(function):
    """A cocotb test that fails when any case it ran failed, after every case has run."""
    async def test(dut):
        before = len(_failed)
        await function(dut)
        assert len(_failed) == before, f"failed: {', '.join(_failed[before:])}"
    test.__name__ = test.__qualname__ = function.__name__
    return cocotb.test()(test)


# Reset from power-up: every output known from the first sample, at its reset value

@bench_test
async def reset_power_up(dut):
    async def body(failures, info):
        h = Harness(dut, curve_file("tt"))
        h.keep_samples = True
        h.whole_wait = True
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        h.samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})
        await h.begin()
        await h.cycles(8)
        for name, value in RESET_VALUES.items():
            if h.outputs.get(name) != value:
                failures.append(f"{name} is {h.outputs.get(name)} in reset, not {value}")
        await h.release()
        await h.cycles(300)
        unknown = expect.unknown_outputs(h.samples) | h.unknown
        info["unknowns"] = len(unknown)
        if unknown:
            failures.append(f"unknown outputs after reset: {sorted(unknown)}")
        if h.outputs.get("pre_en") != 1 or h.outputs.get("cp_en") != 0:
            failures.append("the pump ran or the preset was released during band search")
        state = await h.read(STATUS) >> 8 & 0xF
        info["state"] = state
        if state != TRIM_WAIT_STATE:
            failures.append(f"state {state} 300 cycles after the power-up reset, not the trim's settling wait")
    await run_case("reset_power_up", body)


# Every ratio at each corner's curves

async def lock_corner(dut, corner):
    products, failed = {}, []
    for n in cases.RATIOS:
        async def body(failures, info, n=n):
            h = await started(dut, corner)
            if n != design.N_RESET:
                await h.write(NDIV, n)
            release = await acquire(h, n, failures)
            if release:
                info.update(release)
                if "dcount" in release:
                    products[n] = (release["code"], release["dcount"])
        if await run_case(f"lock_{corner}_n{n}", body):
            failed.append(n)

    async def spread(failures, info):
        if len(products) < len(cases.RATIOS):
            failures.append(f"no calibration to compare at N = {sorted(set(cases.RATIOS) - set(products))}")
        if products:
            gain = expect.gain_products(products)
            ratio = max(gain.values()) / min(gain.values())
            allowed = expect.gain_spread_allowed(products)
            info.update(spread=round(ratio, 4), allowed=round(allowed, 4))
            if ratio > allowed:
                failures.append(f"Icp*Kvco/N spreads {ratio:.3f} x over N, more than one code step ({allowed:.3f})")
    await run_case(f"gain_spread_{corner}", spread)


@bench_test
async def lock_tt(dut):
    await lock_corner(dut, "tt")


@bench_test
async def lock_ss(dut):
    await lock_corner(dut, "ss")


@bench_test
async def lock_ff(dut):
    await lock_corner(dut, "ff")


# A target outside every band: band search flags it and the pump stays off

def out_of_band_ratio(case):
    curves = {b: Curve(*c) for b, c in case["curves"].items()}
    top = max(max(c.hz) for c in curves.values())
    bottom = min(min(c.hz) for c in curves.values())
    low, high = design.DIVIDER_RANGE
    above = [n for n in range(low, high + 1) if n * FREF > 1.02 * top]
    below = [n for n in range(low, high + 1) if n * FREF < bottom / 1.02]
    if above:
        return min(above)
    if below:
        return max(below)
    raise ValueError("every ratio in the divider's range falls inside a band")


@bench_test
async def out_of_band(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = out_of_band_ratio(h.case)
        info["n"] = n
        if not expect.expected_search(h.case["curves"], n, h.case["vdd"]).must_fail:
            failures.append(f"N = {n} is not outside every band")
        await h.write(NDIV, n)
        flagged = await h.wait_for(lambda o: o.get("band_fail") == 1 or o.get("cp_en") == 1, SEARCH_LIMIT)
        if flagged is None or h.outputs.get("band_fail") != 1:
            failures.append(f"band_fail not set (cp_en {h.outputs.get('cp_en')})")
            return
        info["flag_cycles"] = flagged
        pumped = await h.wait_for(lambda o: o.get("cp_en") != 0 or o.get("pre_en") != 1
                                  or o.get("band_fail") != 1 or o.get("lock") != 0, 2 * WINDOW)
        if pumped is not None:
            failures.append(f"the pump ran, the preset was released or the flag dropped {pumped} cycles after band_fail")
        status = await h.read(STATUS)
        if not status & (1 << 2):
            failures.append(f"STATUS {status:#06x} does not show band_fail")
        info["flagged"] = int(not failures)
    await run_case("out_of_band", body)


# Plants that calibration can't meet: the tuning squeezed or stretched about Vmid

def scaled_tuning(case, factor):
    vmid = design.presets(case["vdd"])[1]
    curves = {}
    for band, (volts, hz) in case["curves"].items():
        centre = Curve(volts, hz)(vmid)
        curves[band] = (volts, [centre + factor * (f - centre) for f in hz])
    return {**case, "curves": curves}


def nearest_vmid_ratio(case):
    """The ratio of the frequency plan whose target lies nearest a band's frequency at Vmid."""
    vmid = design.presets(case["vdd"])[1]
    centres = [Curve(*c)(vmid) for c in case["curves"].values()]
    return min(cases.RATIOS, key=lambda n: min(abs(n * FREF / f - 1) for f in centres))


async def cal_fail_case(dut, name, factor, code):
    async def body(failures, info):
        case = scaled_tuning(curve_file("tt"), factor)
        h = Harness(dut, case)
        await h.start()
        n = nearest_vmid_ratio(case)
        info["n"] = n
        await h.write(NDIV, n)
        release = await h.wait_for(lambda o: o.get("cp_en") == 1 or o.get("band_fail") == 1, SEARCH_LIMIT)
        out = h.outputs
        if release is None or out.get("cp_en") != 1:
            failures.append(f"no release (band_fail {out.get('band_fail')})")
            return
        calibration = expect.expected_calibration(case["curves"][out["band"]], n, case["vdd"])
        info.update(band=out["band"], code=out["icp"], ideal=round(calibration.ideal, 2))
        if calibration.clamped != {True}:
            failures.append(f"the case does not need clamping (CAL_K/dcount - 8 = {calibration.ideal:.2f})")
        if out["cal_fail"] != 1:
            failures.append("cal_fail not set")
        if out["icp"] != code:
            failures.append(f"code {out['icp']}, not clamped to {code}")
        status = await h.read(STATUS)
        if not status & (1 << 3):
            failures.append(f"STATUS {status:#06x} does not show cal_fail")
        info["flagged"] = int(not failures)
    await run_case(name, body)


@bench_test
async def cal_fail_low_gain(dut):
    await cal_fail_case(dut, "cal_fail_low_gain", 0.4, design.PUMP_CODES - 1)


@bench_test
async def cal_fail_high_gain(dut):
    await cal_fail_case(dut, "cal_fail_high_gain", 2.2, 0)


# A loop slipping 1 to 3 % off frequency: the band's clamped end lies short of the target

def clamp_below_target(h, n, offset):
    """freq_scale that puts the band's clamped maximum OFFSET below N * fref."""
    curve = h.plant.curves[h.plant.band]
    return (1 - offset) * n * FREF / max(curve.hz)


async def slip_case(dut, name, offset):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = 16
        await h.write(NDIV, n)
        release = await h.wait_for(lambda o: o.get("cp_en") == 1, SEARCH_LIMIT)
        if release is None:
            failures.append("no release")
            return
        h.scale = clamp_below_target(h, n, offset)
        locked = await h.wait_for(lambda o: o.get("lock") == 1 or o.get("cp_en") == 0, ACQUIRE_LIMIT - 8)
        info["slip_edges"] = round(-h.fb_ratio_error(n) * ACQUIRE_LIMIT, 1)
        if locked is not None:
            failures.append(f"lock declared or loop stopped {locked} cycles after the release, "
                            f"{offset * 100:.0f} % off frequency")
            return

        # Never locked: given up at the acquisition limit, with lol, and started again
        restart = await h.wait_for(lambda o: o.get("cp_en") == 0, 16)
        if restart is None:
            failures.append(f"no restart {ACQUIRE_LIMIT} cycles after the release")
        elif h.outputs.get("lol") != 1 or h.outputs.get("pre_en") != 1:
            failures.append("lol not set or preset not on at the restart")
    await run_case(name, body)


async def lol_case(dut, name, offset):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = 16
        await h.write(NDIV, n)
        first = await acquire(h, n, failures)
        if not first or "lock_cycles" not in first:
            return
        h.scale = clamp_below_target(h, n, offset)
        lost = await h.wait_for(lambda o: o.get("lock") != 1 or o.get("lol") == 1, 1024)
        if lost is None:
            failures.append(f"lock held {offset * 100:.0f} % off frequency")
            return
        info["loss_cycles"] = lost
        restart = await h.wait_for(lambda o: o.get("cp_en") == 0 and o.get("pre_en") == 1, 4)
        if h.outputs.get("lol") != 1:
            failures.append("lol not set at the loss of lock")
        if restart is None and not (h.outputs.get("cp_en") == 0 and h.outputs.get("pre_en") == 1):
            failures.append("no restart at the loss of lock")
        # Sticky: still set after the restart, cleared only by a write of one
        await h.cycles(64)
        if h.outputs.get("lol") != 1:
            failures.append("lol cleared itself")
        await h.write(STATUS, STATUS_LOL)
        await h.cycles(2)
        if h.outputs.get("lol") != 0:
            failures.append("lol not cleared by a write of one to STATUS")
    await run_case(name, body)


@bench_test
async def slip_1pct(dut):
    await slip_case(dut, "slip_1pct", 0.01)


@bench_test
async def slip_3pct(dut):
    await slip_case(dut, "slip_3pct", 0.03)


@bench_test
async def lol_1pct(dut):
    await lol_case(dut, "lol_1pct", 0.01)


@bench_test
async def lol_3pct(dut):
    await lol_case(dut, "lol_3pct", 0.03)


# A drift until only another band holds the target: loss of lock, band search, relock there

def drift_end(case, n, band):
    """The scale at which band BAND's clamped maximum lies 1.5 % under the target, and the bands
    that then hold it."""
    curve = Curve(*case["curves"][band])
    scale = n * FREF / max(curve.hz) / 1.015
    search = expect.expected_search(case["curves"], n, case["vdd"], scale)
    return scale, search


@bench_test
async def drift_relock(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = 15
        await h.write(NDIV, n)
        first = await acquire(h, n, failures, label="first lock: ")
        if not first or "lock_cycles" not in first:
            return
        old_band = first["band"]
        scale, search = drift_end(h.case, n, old_band)
        info.update(old_band=old_band, scale=round(scale, 4), bands=sorted(search.bands))
        if old_band in search.bands or search.may_fail:
            failures.append(f"the drift leaves no other band alone to hold the target ({sorted(search.bands)})")
            return

        ramp = 1500
        start = h.cycle

        def drift(harness):
            x = min(1.0, (harness.cycle - start) / ramp)
            harness.scale = 1 + (scale - 1) * x
        h.on_cycle.append(drift)

        lost = await h.wait_for(lambda o: o.get("lock") != 1, ramp + 1024)
        if lost is None:
            failures.append("lock held through the drift")
            return
        info["loss_cycle"] = lost
        if await h.wait_for(lambda o: o.get("cp_en") == 0, 4) is None:
            failures.append("no restart at the loss of lock")
        if h.outputs.get("lol") != 1:
            failures.append("lol not set at the loss of lock")
        await h.cycles(max(0, ramp - (h.cycle - start)))
        again = await acquire(h, n, failures, scale=scale, label="relock: ")
        if again:
            info["new_band"] = again["band"]
            if again["band"] == old_band:
                failures.append(f"relocked in the old band {old_band}")
        if h.outputs.get("lol") != 1:
            failures.append("lol did not stay set")
    await run_case("drift_relock", body)


# vctrl thrown to the supply rail in lock (design review R7): the loop must lock again

@bench_test
async def rail_recovery(dut):
    async def body(failures, info):
        h = await started(dut, "ff")
        n = design.N_RESET
        first = await acquire(h, n, failures, label="first lock: ")
        if not first or "lock_cycles" not in first:
            return
        h.plant.vctrl = h.plant.vz = h.case["vdd"]
        dropped = await h.wait_for(lambda o: o.get("lock") != 1, HOLD)
        info["dropped_cycles"] = dropped
        again = await h.wait_for(lambda o: o.get("lock") == 1 and o.get("cp_en") == 1, SEARCH_LIMIT + LOCK_LIMIT)
        if again is None:
            failures.append("no lock again after vctrl was put at vdd")
            return
        info.update(relock_cycles=again, lol=h.outputs.get("lol"))
        await h.cycles(HOLD)
        if h.outputs.get("lock") != 1 or abs(h.fb_ratio_error(n)) > FREQUENCY_TOLERANCE:
            failures.append(f"lock not held after the recovery ({h.fb_ratio_error(n) * 100:+.3f} %)")
    await run_case("rail_recovery", body)


# Register writes during lock: refused ratios, read-only registers, then a new N

@bench_test
async def register_writes(dut):
    h = None

    async def bad_writes(failures, info):
        nonlocal h
        h = await started(dut, "tt")
        n = 15
        await h.write(NDIV, n)
        first = await acquire(h, n, failures)
        if not first or "lock_cycles" not in first:
            return

        status = await h.read(STATUS)
        loop = await h.read(LOOP)
        dcount = await h.read(CAL_COUNT)
        if status & 1 != 1 or status >> 8 & 0xF != RUN_STATE or status & STATUS_WRITE_ERROR:
            failures.append(f"STATUS {status:#06x} in lock")
        if loop & 7 != first["band"] or loop >> 4 & 7 != first["code"] or not loop >> 13 & 1:
            failures.append(f"LOOP {loop:#06x} against band {first['band']}, code {first['code']}")
        if abs(dcount - first.get("dcount", 0)) > expect.COUNT_TOLERANCE:
            failures.append(f"CAL_COUNT {dcount} against {first.get('dcount', 0):.1f}")

        for value in (0, 7, 32, 255, 0xFFFF):
            await h.write(NDIV, value)
            ndiv = await h.read(NDIV)
            status = await h.read(STATUS)
            if ndiv != n or h.outputs.get("ndiv") != n:
                failures.append(f"a write of {value} changed N to {ndiv}")
            if not status & STATUS_WRITE_ERROR:
                failures.append(f"a write of {value} to NDIV set no error")
            if h.outputs.get("lock") != 1 or h.outputs.get("cp_en") != 1:
                failures.append(f"a refused write of {value} disturbed the loop")
            await h.write(STATUS, STATUS_WRITE_ERROR)
            if await h.read(STATUS) & STATUS_WRITE_ERROR:
                failures.append("the write error was not cleared by a write of one")

        for address in (LOOP, CAL_COUNT, LOCK_DIFF, 5, 7):
            before = await h.read(address) if address < 5 else 0
            await h.write(address, 0x5A5A)
            if not await h.read(STATUS) & STATUS_WRITE_ERROR:
                failures.append(f"a write to read-only address {address} set no error")
            if address == LOOP and await h.read(LOOP) != before:
                failures.append("a write to LOOP changed it")
            await h.write(STATUS, STATUS_WRITE_ERROR)
        if h.outputs.get("lock") != 1:
            failures.append("the refused writes disturbed the lock")
    await run_case("register_bad_writes", bad_writes)

    async def new_ratio(failures, info):
        if h is None or h.outputs.get("lock") != 1:
            failures.append("no lock to start from")
            return
        n = 12
        await h.write(NDIV, n)
        stopped = await h.wait_for(lambda o: o.get("cp_en") == 0 and o.get("pre_en") == 1 and o.get("lock") == 0, 3)
        if stopped is None:
            failures.append("writing N did not restart the sequencer")
        again = await acquire(h, n, failures)
        if again:
            info.update(band=again["band"], code=again["code"])
        if h.outputs.get("ndiv") != n:
            failures.append(f"ndiv {h.outputs.get('ndiv')} after writing {n}")
        if h.outputs.get("lol") != 0:
            failures.append("writing N set lol")
    await run_case("n_write_during_lock", new_ratio)

    async def reset_in_lock(failures, info):
        if h is None:
            failures.append("no running loop to reset")
            return
        h.samples, h.unknown = [], set()
        h.keep_samples = True
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        h.samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})
        await h.cycles(4)
        for name, value in RESET_VALUES.items():
            if h.outputs.get(name) != value:
                failures.append(f"{name} is {h.outputs.get(name)} in reset, not {value}")
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        await h.cycles(64)
        unknown = expect.unknown_outputs(h.samples) | h.unknown
        info["unknowns"] = len(unknown)
        if unknown:
            failures.append(f"unknown outputs after reset: {sorted(unknown)}")
        if h.outputs.get("ndiv") != design.N_RESET:
            failures.append(f"ndiv {h.outputs.get('ndiv')} after reset, not {design.N_RESET}")
    await run_case("reset_during_lock", reset_in_lock)


# Writes of N in each part of the sequence (design review D7): lock falls on the write's own edge, a
# window cut short leaves no count behind, and nothing of the old search reaches the loop

@bench_test
async def status_after_n_write(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = 15
        await h.write(NDIV, n)
        first = await acquire(h, n, failures, label="first lock: ")
        if not first or "lock_cycles" not in first:
            return
        seen = h.watch("ndiv", "lock")
        status = await h.write_then_read(NDIV, 12, STATUS)
        info["status"] = f"{status:#06x}"
        if status & 1:
            failures.append(f"STATUS {status:#06x} reads lock on the cycle after a write of N")
        if status >> 8 & 0xF == RUN_STATE:
            failures.append(f"STATUS {status:#06x} reads the run state on the cycle after a write of N")
        taken = [values for _, values in seen if values["ndiv"] == 12]
        if not taken:
            failures.append("ndiv never took the new N")
        elif taken[0]["lock"] != 0:
            failures.append("lock still high on the edge that took the new N")
        again = await acquire(h, 12, failures, label="after the write: ")
        if again:
            info["band"] = again["band"]
    await run_case("status_after_n_write", body)


def window_left(h):
    """Reference edges left in the edge window's count, or None while it is idle."""
    window = h.dut.sequencer.window
    busy, timer = window.busy.value, window.timer.value
    if not (busy.is_resolvable and timer.is_resolvable) or not int(busy):
        return None
    return int(timer)


def mid_counts(h):
    return [int(h.dut.sequencer.mid_count[b].value) for b in range(design.BANDS)]


async def window_write_case(dut, name, state, band, lefts):
    """A search at N = 12, then 18 written while STATE counts in BAND (None: any), LEFTS edges before
    its window ends; each restarted search must count every band afresh at the new N."""
    async def body(failures, info):
        h = await started(dut, "tt")
        old, n = 12, 18
        for left in lefts:
            await h.write(NDIV, old)
            ready = lambda hh, left=left: (hh.sequencer("state") == state and window_left(hh) == left
                                           and band in (None, hh.sequencer("band")))
            if await h.write_when(NDIV, n, ready, SEARCH_LIMIT) is None:
                failures.append(f"no window of state {state} with {left} edges left")
                return
            if await h.wait_for(lambda o: h.sequencer("state") == PICK_STATE, SEARCH_LIMIT) is None:
                failures.append(f"no band search after the write {left} edges before the window's end")
                return
            counts = mid_counts(h)
            expected = [expect.tap_counts(h.case["curves"][b], n, h.case["vdd"])[1] for b in range(design.BANDS)]
            info[f"counts_{left}"] = counts
            wrong = [b for b in range(design.BANDS) if abs(counts[b] - expected[b]) > expect.COUNT_TOLERANCE]
            for b in wrong:
                failures.append(f"written {left} edges before the window's end: band {b}'s Vmid count "
                                f"{counts[b]}, expected {expected[b]:.1f} at N = {n}")
        again = await acquire(h, n, failures, label="after the writes: ")
        if again:
            info["band"] = again["band"]
    await run_case(name, body)


@bench_test
async def n_write_search_window(dut):
    await window_write_case(dut, "n_write_search_window", SEARCH_MID_STATE, 5, (1, 2, 3))


@bench_test
async def n_write_span_window(dut):
    await window_write_case(dut, "n_write_span_window", SPAN_V1_STATE, None, (1, 2, 3))


async def state_write_case(dut, name, ready, about):
    """N written on the edge at which READY holds; no release before a whole search at the new N."""
    async def body(failures, info):
        h = await started(dut, "tt")
        await h.write(NDIV, 15)
        n = 12
        seen = h.watch("cp_en", "ndiv")
        if await h.write_when(NDIV, n, ready, SEARCH_LIMIT) is None:
            failures.append(f"the sequence never reached {about}")
            return
        written = next((cycle for cycle, values in seen if values["ndiv"] == n), None)
        again = await acquire(h, n, failures, label=f"written {about}: ")
        released = next((cycle for cycle, values in seen if values["cp_en"] == 1), None)
        if written is None or released is None:
            failures.append(f"no write seen or no release after the write {about}")
            return
        info["release_cycles"] = released - written
        if released - written < SEARCH_LEAST:
            failures.append(f"cp_en rose {released - written} cycles after a write of N {about}, "
                            f"before a whole band search ({SEARCH_LEAST} cycles)")
        if again:
            info.update(band=again["band"], code=again["code"])
    await run_case(name, body)


@bench_test
async def n_write_calibrate(dut):
    await state_write_case(dut, "n_write_calibrate", lambda h: h.sequencer("state") == CALIBRATE_STATE,
                           "in calibration")


@bench_test
async def n_write_preset(dut):
    await state_write_case(dut, "n_write_preset",
                           lambda h: h.sequencer("state") == PRESET_STATE and h.sequencer("settle") == 0,
                           "on the preset's last cycle")


@bench_test
async def n_write_no_band(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        await h.write(NDIV, out_of_band_ratio(h.case))
        if await h.wait_for(lambda o: o.get("band_fail") == 1, SEARCH_LIMIT) is None:
            failures.append("band_fail not set at a target outside every band")
            return
        await h.cycles(8)
        if h.sequencer("state") != NO_BAND_STATE:
            failures.append(f"state {h.sequencer('state')} after band_fail, not NO_BAND")
        n = 15
        await h.write(NDIV, n)
        cleared = await h.wait_for(lambda o: o.get("band_fail") == 0, SEARCH_LIMIT)
        if cleared is None:
            failures.append("band_fail still set after a write of an N inside a band")
        again = await acquire(h, n, failures, label="after band_fail: ")
        if again:
            info.update(band=again["band"], code=again["code"])
        if h.outputs.get("band_fail") != 0 or h.outputs.get("lol") != 0:
            failures.append(f"band_fail {h.outputs.get('band_fail')}, lol {h.outputs.get('lol')} in lock")
    await run_case("n_write_no_band", body)


# Reset while calibration counts: every output back to its reset value, then a whole new start

@bench_test
async def reset_during_calibration(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        await h.write(NDIV, 15)
        h.samples, h.unknown = [], set()
        h.keep_samples = True
        counting = await h.wait_for(lambda o: h.sequencer("state") == SPAN_V2_STATE and
                                    window_left(h) is not None and window_left(h) < 100, SEARCH_LIMIT)
        if counting is None:
            failures.append("calibration's count at V2 never reached")
            return
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 0
        await Timer(1, unit="ps")
        h.samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})
        await h.cycles(4)
        for name, value in RESET_VALUES.items():
            if h.outputs.get(name) != value:
                failures.append(f"{name} is {h.outputs.get(name)} in reset, not {value}")
        await h.release()
        state = await h.read(STATUS) >> 8 & 0xF
        if state != TRIM_WAIT_STATE:
            failures.append(f"state {state} after the reset, not the trim's settling wait")
        again = await acquire(h, design.N_RESET, failures, label="after the reset: ")
        if again:
            info.update(band=again["band"], code=again["code"])
        unknown = expect.unknown_outputs(h.samples) | h.unknown
        info["unknowns"] = len(unknown)
        if unknown:
            failures.append(f"unknown outputs after reset: {sorted(unknown)}")
    await run_case("reset_during_calibration", body)


# The locked band's oscillator stops (fb gives no edges): loss of lock, and a band search that sets
# the dead band aside

@bench_test
async def dead_band(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = 17
        await h.write(NDIV, n)
        first = await acquire(h, n, failures, label="first lock: ")
        if not first or "lock_cycles" not in first:
            return
        dead = first["band"]
        h.dead_bands = {dead}
        live = {b: c for b, c in h.case["curves"].items() if b != dead}
        search = expect.expected_search(live, n, h.case["vdd"])
        info.update(dead=dead, bands=sorted(search.bands))
        if search.may_fail and not search.must_fail:
            failures.append(f"the case is undecided: the live bands hold N = {n} only within the count's tolerance")
            return
        lost = await h.wait_for(lambda o: o.get("lock") != 1, 16)
        if lost is None:
            failures.append("lock held with fb stopped")
            return
        info["loss_cycles"] = lost
        if await h.wait_for(lambda o: o.get("cp_en") == 0, 4) is None:
            failures.append("no restart when fb stopped")
        if h.outputs.get("lol") != 1:
            failures.append("lol not set when fb stopped")
        if search.must_fail:
            if await h.wait_for(lambda o: o.get("band_fail") == 1 or o.get("cp_en") == 1, SEARCH_LIMIT) is None \
                    or h.outputs.get("band_fail") != 1:
                failures.append("no band_fail with the only band that holds the target dead")
            return
        again = await acquire(h, n, failures, label="after fb stopped: ", bands=set(live))
        if again:
            info["new_band"] = again["band"]
        counts = mid_counts(h)
        if counts[dead] > expect.COUNT_TOLERANCE:
            failures.append(f"the dead band {dead} counted {counts[dead]} edges")
    await run_case("dead_band", body)


# The plant's release: cp_en is registered on a reference edge, so the PFD leaves reset just after
# it, as in the model and in the loop bench's co-simulation, and takes no up pulse from that edge

@bench_test
async def release_after_edge(dut):
    async def body(failures, info):
        h = await started(dut, "tt")
        n = design.N_RESET
        release = await acquire(h, n, failures)
        if not h.releases:
            failures.append("no release seen by the plant")
            return
        first = h.releases[0]
        rise = (first["after"] - first["before"]) / abs(first["before"])
        info.update(charge_change=f"{rise:.3g}", edges=first["edges"], lock_cycles=(release or {}).get("lock_cycles"))
        if rise > 1e-9:
            failures.append(f"the filter's charge rose {rise:.3g} of itself in the release's period: the PFD "
                            "took the reference edge that raised cp_en")
        if first["edges"] and rise > -1e-9:
            failures.append("an fb edge after the release pumped no charge down")
    await run_case("release_after_edge", body)


# Centring in lock: the trim follows a drift and keeps vctrl inside the window comparator's thresholds

PERIOD = design.TRIM_PERIOD_CYCLES


def inside_thresholds(h):
    low, high = design.centre_thresholds(h.plant.vdd)
    return low <= h.plant.vctrl <= high


async def settle_trim(h, failures, windows, label):
    """Whole trim periods until vctrl rests inside the thresholds; the periods taken, or None."""
    for k in range(windows + 1):
        if inside_thresholds(h) and k > 0:
            return k
        await h.cycles(PERIOD)
        if h.outputs.get("lock") != 1 or h.outputs.get("lol") != 0:
            failures.append(f"{label}lock lost while the trim stepped (trim {h.outputs.get('trim')})")
            return None
    failures.append(f"{label}vctrl {h.plant.vctrl:.4f} V still outside the thresholds after {windows} periods")
    return None


@bench_test
async def centring(dut):
    h = None

    async def follows_drift(failures, info):
        nonlocal h
        h = await started(dut, "tt")
        n = design.N_RESET
        first = await acquire(h, n, failures, label="first lock: ")
        if not first or "lock_cycles" not in first:
            return
        h.whole_wait = True
        low, high = design.centre_thresholds(h.plant.vdd)
        start = h.plant.vctrl
        info["start_vctrl"] = round(start, 4)
        if await settle_trim(h, failures, 12, "from the release: ") is None:
            return
        trim = h.outputs["trim"]
        if (start < low and trim >= design.TRIM_PRESET) or (start > high and trim <= design.TRIM_PRESET):
            failures.append(f"trim {trim} moved the wrong way from vctrl {start:.4f} V")

        # a 4 % rise of the band's frequency lowers vctrl about 30 mV; the trim must step down
        before, ramp, begin = trim, 2000, h.cycle

        def drift(harness):
            harness.scale = 1 + 0.04 * min(1.0, (harness.cycle - begin) / ramp)
        h.on_cycle.append(drift)
        await h.cycles(ramp)
        periods = await settle_trim(h, failures, 10, "after the drift: ")
        info.update(trim_before=before, trim_after=h.outputs.get("trim"), periods=periods)
        if periods is not None and h.outputs["trim"] >= before:
            failures.append(f"trim {h.outputs['trim']} did not step down from {before} after a frequency rise")
        if await h.read(TRIM) != h.outputs.get("trim"):
            failures.append("the TRIM register does not read the trim code")
    await run_case("centring_follows_drift", follows_drift)

    async def restart_waits(failures, info):
        if h is None or h.outputs.get("lock") != 1 or h.outputs.get("trim") == design.TRIM_PRESET:
            failures.append("no lock with a moved trim to start from")
            return
        n = 15
        await h.write(NDIV, n)
        back = await h.wait_for(lambda o: o.get("trim") == design.TRIM_PRESET and o.get("cp_en") == 0, 3)
        if back is None:
            failures.append("writing N did not return the trim to its preset")
        state = await h.read(STATUS) >> 8
        if state != TRIM_WAIT_STATE:
            failures.append(f"state {state} after the restart, not the trim's settling wait")
        waited = await h.wait_for(lambda o: o.get("cp_en") == 1, design.TRIM_SETTLE_CYCLES + SEARCH_LIMIT)
        info["release_cycles"] = waited
        if waited is not None and waited < design.TRIM_SETTLE_CYCLES:
            failures.append(f"released {waited} cycles after the restart, inside the {design.TRIM_SETTLE_CYCLES}-cycle wait")
        h.scale = 1.0
        await h.cycles(1)
        if waited is None:
            failures.append("no release after the wait")
            return
        lock = await h.wait_for(lambda o: o.get("lock") == 1, LOCK_LIMIT)
        if lock is None:
            failures.append("no lock after the wait")
    await run_case("centring_restart_waits", restart_waits)

    async def range_end(failures, info):
        if h is None or h.outputs.get("lock") != 1:
            failures.append("no lock to start from")
            return
        # a trim one step from its bottom and a comparator that keeps asking for less
        h.trim_step = 0.0
        h.comparator = (0, 1)
        await FallingEdge(dut.ref_clk)
        dut.centre.code.value = Deposit(1)
        lost = await h.wait_for(lambda o: o.get("lol") == 1, 2 * PERIOD + 8)
        info["lol_cycles"] = lost
        if lost is None:
            failures.append("a step asked for past the trim's bottom raised no lol")
            return
        back = await h.wait_for(lambda o: o.get("trim") == design.TRIM_PRESET and o.get("cp_en") == 0, 3)
        if back is None:
            failures.append("the range end did not restart with the trim at its preset")
        if await h.read(STATUS) >> 8 != TRIM_WAIT_STATE:
            failures.append("the range end's restart did not wait for the trim to settle")
    await run_case("centring_range_end", range_end)


# A reset in lock with the trim 30 codes from its preset (design review G3): the code returns to the
# preset at once, but the fixed legs follow it through the reference filter, so band search must wait
# for the filter or calibrate a band that the settled loop no longer holds

TRIM_MOVE = -30


@bench_test
async def reset_trim_moved(dut):
    async def body(failures, info):
        h = await started(dut, "ss")
        n = design.N_RESET
        first = await acquire(h, n, failures, label="first lock: ")
        if not first or "lock_cycles" not in first:
            return

        # a drift that the trim has followed down 30 codes, its filter settled: the loop sees no change
        code = design.TRIM_PRESET + TRIM_MOVE
        h.whole_wait = True
        await FallingEdge(dut.ref_clk)
        dut.centre.code.value = Deposit(code)
        h.trim_lag.level = float(code)
        h.scale = 1 / (1 + h.trim_step * TRIM_MOVE)
        info.update(first_band=first["band"], trim=code, scale=round(h.scale, 4))
        disturbed = await h.wait_for(lambda o: o.get("lock") != 1 or o.get("trim") != code, 256)
        if disturbed is not None:
            failures.append(f"the moved trim disturbed the lock {disturbed} cycles before the reset")
            return

        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 0
        await h.cycles(4)
        await h.release()
        start = h.cycle
        state = await h.read(STATUS) >> 8 & 0xF
        if state != TRIM_WAIT_STATE:
            failures.append(f"state {state} after the reset, not the trim's settling wait")
        begin = h.cycle
        again = await acquire(h, n, failures, scale=h.scale, label="after the reset: ",
                              limit=design.TRIM_SETTLE_CYCLES + SEARCH_LIMIT)
        if not again:
            return
        released = begin - start + again["search_cycles"]
        info.update(band=again["band"], code=again["code"], released_cycles=released)
        if released < design.TRIM_SETTLE_CYCLES:
            failures.append(f"released {released} cycles after the reset, inside the {design.TRIM_SETTLE_CYCLES}-cycle wait")
        if h.outputs.get("lock") != 1 and await h.wait_for(lambda o: o.get("lock") == 1, LOCK_LIMIT) is None:
            failures.append("no lock after the reset")
            return

        # held through a whole trim period: no loss of lock and no second band search
        lost = await h.wait_for(lambda o: o.get("lock") != 1 or o.get("lol") != 0 or o.get("cp_en") != 1, PERIOD)
        if lost is not None:
            failures.append(f"lock lost {lost} cycles into the hold after the reset (lock {h.outputs.get('lock')}, "
                            f"lol {h.outputs.get('lol')}, cp_en {h.outputs.get('cp_en')})")
    await run_case("reset_trim_moved", body)
