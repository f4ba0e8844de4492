# ==========================================================================================
# test_loop.py  pll_ctrl closed around the sampled loop model
# ==========================================================================================
import copy
import json
import os
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer, ValueChange

from model import mapper, plan, sampled
from points import CASES, REF_FALL_PS, REF_PERIOD_PS, REF_RISE_PS, fit_point, out_of_range
from records import LOCK_EDGES, Record

# ------------------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------------------
RESET_PS                   = 100_000
IDLE_BATCH                 = 64
FB_HIGH_PS                 = 1000
LOCK_ERROR_S               = 10e-12
PRESET_TOLERANCE_V         = 1e-3
OUTAGE_VPRESET_TOLERANCE_V = 5e-3
COMPARATOR_OFFSET_V        = 0.016
HOLD_PS                    = 500_000
WRITE_AFTER_RESET          = 16
LOSS_WINDOWS               = 3
LOSS_TEMP                  = 125
TIMEOUT_LIMIT_PS           = 100_000_000
STEP_SEARCH                = 12
FAR_CODES                  = 4
STUCK_OFFSET_V             = 1.0
START_CODE                 = 16
NR_FULL                    = 2 ** 10 - 1
OVERRUN                    = 1.25
C0_SHIFT                   = 4 << mapper.COEFFICIENT_BITS
LOCK_LATENCY_REF           = 4
UPPER_BITS                 = 7 << 29

# LOCK may come as late as the specified lock time, or the model's own lock time where that
# is longer, plus one detector window.
LOCK_TIME_NS = 1200.0

REGISTER = {"STATUS": 0, "COMMAND": 1, "BAND": 2, "NDIV": 3, "NR": 4, "DC": 5, "C0": 6, "C1": 7,
            "C2": 8}
CAUSE = {"none": 0, "nr_range": 1, "nr_saturated": 2, "sckc_stopped": 3, "sckr_stopped": 4,
         "band_step": 5, "timeout": 6}

WATCHED = ("EN", "SEN", "SRSTB", "VCOEN", "BAND", "DIVSEL", "PRE", "GEAR", "CPEN", "DIVRSTB",
           "WCK", "LOCK", "LOL", "ERR")

TABLE = mapper.load_table()
ACTIVE = []
TT = fit_point(TABLE, "tt")
SS = fit_point(TABLE, "ss")
FF = fit_point(TABLE, "ff")


def now_ps():
    return int(round(get_sim_time("ps")))


def level(handle):
    """Integer value of a signal, or None while any bit is X or Z."""
    try:
        return int(handle.value)
    except ValueError:
        return None


def vdd_of(point):
    for entry in TABLE["fit_points"]:
        if entry["corner"] == point.corner:
            return entry["vdd"]
    raise mapper.MapperError(f"no fit point at {point.corner}")


def ns(picoseconds):
    return picoseconds / 1000.0


# ------------------------------------------------------------------------------------------
# Harness
# ------------------------------------------------------------------------------------------

class Harness(Record):
    """Drives pll_ctrl from a Plant and records what the logic does."""

    def __init__(self, dut, point, n=24, offsets=(0.0, 0.0), ref="run"):
        super().__init__()
        self.dut = dut
        self.point = point
        self.parameters = sampled.nominal(point.corner, point.temp)
        self.plant = sampled.Plant(self.parameters, n, START_CODE, 0.0)
        self.n = n
        self.code = START_CODE
        self.offsets = offsets
        self.ref_mode = ref
        self.sckc_stopped = False
        self.sckr_stopped = False
        self.clocks = {}
        self.sensor_change = Event()
        self.ref_changes = []
        self.unknown = set()
        self.misses = []
        self.figures = {}
        self.reset_done = None
        self.idle_s, self.idle_refs, self.idle_state = 0.0, [], None
        ACTIVE.append(self)

    def close(self):
        """Stop the sensor clocks, which would otherwise run on into the next case."""
        for name in list(self.clocks):
            self._clock(name, 0, False)

    # --------------------------------------------------------------------------------------
    # Start-up
    # --------------------------------------------------------------------------------------
    async def start(self):
        dut = self.dut
        dut.RSTN.value = 0
        dut.REF.value = 0
        dut.FB.value = 0
        dut.SCKC.value = 0
        dut.SCKR.value = 0
        dut.ADDR.value = 0
        dut.WDATA.value = 0
        dut.WE.value = 0
        wlo, whi = self.plant.window(*self.offsets)
        dut.WLO.value = int(wlo)
        dut.WHI.value = int(whi)

        # align to the reference grid
        remainder = now_ps() % REF_PERIOD_PS
        await Timer(REF_PERIOD_PS - remainder if remainder else REF_PERIOD_PS, "ps")
        self.ref_changes.append((now_ps(), self.ref_mode))
        for name in WATCHED:
            self.events.append((now_ps(), name, level(getattr(dut, name))))
            cocotb.start_soon(self._watch(name))
        cocotb.start_soon(self._step())
        cocotb.start_soon(self._window())
        cocotb.start_soon(self._sensor())

    async def reset(self):
        self.dut.RSTN.value = 0
        await Timer(RESET_PS, "ps")
        self.dut.RSTN.value = 1
        self.reset_done = now_ps()

    # --------------------------------------------------------------------------------------
    # Reference and plant, one reference period a step
    # --------------------------------------------------------------------------------------
    def _state(self):
        dut = self.dut
        state = {}
        for name in ("EN", "VCOEN", "CPEN", "GEAR", "PRE", "DIVRSTB", "BAND", "DIVSEL"):
            value = level(getattr(dut, name))
            if value is None and self.reset_done is not None:
                self.unknown.add(name)
            state[name] = value
        if state["BAND"] is not None:
            self.code = state["BAND"]
        if state["DIVSEL"] is not None:
            if 2 * state["DIVSEL"] in plan.N_VALUES:
                self.n = 2 * state["DIVSEL"]
            elif self.reset_done is not None:
                self.miss_once(f"DIVSEL = {state['DIVSEL']} is no valid ratio")
        enabled = state["EN"] == 1
        return {"cpen": enabled and state["CPEN"] == 1,
                "gear": state["GEAR"] == 1,
                "pre": state["PRE"] != 0,
                "divrstb": enabled and state["DIVRSTB"] == 1 and state["VCOEN"] == 1,
                "code": self.code,
                "n": self.n}

    def flush(self):
        """Run the periods held back while the plant was idle."""
        if self.idle_s > 0:
            self.plant.run(self.idle_s, ref_edges=self.idle_refs, **self.idle_state)
        self.idle_s, self.idle_refs, self.idle_state = 0.0, [], None

    async def _step(self):
        dut = self.dut
        pending = []
        while True:
            start = now_ps()
            state = self._state()
            mode = self.ref_mode
            rising = mode in ("run", "high_next")
            if mode != "high" and level(dut.REF) == 1:
                pending.append((start + REF_FALL_PS, "REF", 0))
            if rising:
                pending.append((start + REF_RISE_PS, "REF", 1))
                self.ref_edges.append((start + REF_RISE_PS) * 1e-12)
            if mode == "high_next":
                self.ref_mode = "high"
                self.ref_changes.append((start + REF_PERIOD_PS, "high"))
            if mode == "low_next":
                self.ref_mode = "low"
                self.ref_changes.append((start, "low"))

            # The plant is held while the dividers are in reset and the pump is off, so
            # those periods are run in batches to keep the bench fast.
            idle = not state["divrstb"] and not state["cpen"]
            if idle and self.idle_state in (None, state):
                if rising:
                    self.idle_refs.append(self.idle_s + REF_RISE_PS * 1e-12)
                self.idle_s += REF_PERIOD_PS * 1e-12
                self.idle_state = state
                if len(self.idle_refs) >= IDLE_BATCH or self.idle_s >= IDLE_BATCH * REF_PERIOD_PS * 1e-12:
                    self.flush()
            else:
                self.flush()
                self.samples.append((start, self.plant.vctrl))
                edges = [REF_RISE_PS * 1e-12] if rising else []
                high_ps = min(FB_HIGH_PS, int(0.4e12 * self.n / max(self.plant.frequency_hz, 1e6)))
                for time_s in self.plant.run(REF_PERIOD_PS * 1e-12, ref_edges=edges, **state):
                    self.fb_edges.append(start * 1e-12 + time_s)
                    rise = start + max(1, int(round(time_s * 1e12)))
                    pending.append((rise, "FB", 1))
                    pending.append((rise + max(1, high_ps), "FB", 0))

            # drive the edges of this period
            pending.sort(key=lambda event: event[0])
            end = start + REF_PERIOD_PS
            while pending and pending[0][0] < end:
                when, name, value = pending.pop(0)
                if when > now_ps():
                    await Timer(when - now_ps(), "ps")
                getattr(dut, name).value = value
            await Timer(end - now_ps(), "ps")

    # --------------------------------------------------------------------------------------
    # Window comparators on WCK
    # --------------------------------------------------------------------------------------
    async def _window(self):
        while True:
            await RisingEdge(self.dut.WCK)
            wlo, whi = self.plant.window(*self.offsets)
            self.dut.WLO.value = int(wlo)
            self.dut.WHI.value = int(whi)

    # --------------------------------------------------------------------------------------
    # Sensor clocks, running while EN, SEN and SRSTB are high
    # --------------------------------------------------------------------------------------
    def _clock(self, name, period_ps, on):
        handle = getattr(self.dut, name)
        running = self.clocks.get(name)
        if running is not None and (not on or running[1] != period_ps):
            running[0].stop()
            handle.value = 0
            self.clocks.pop(name)
            running = None
        if on and running is None:
            clock = Clock(handle, period_ps, "ps")
            clock.start(start_high=False)
            self.clocks[name] = (clock, period_ps)

    async def _sensor(self):
        dut = self.dut
        while True:
            enabled = level(dut.EN) == 1 and level(dut.SEN) == 1 and level(dut.SRSTB) == 1
            self._clock("SCKC", self.point.sckc_ps, enabled and not self.sckc_stopped)
            self._clock("SCKR", self.point.sckr_ps, enabled and not self.sckr_stopped)
            self.sensor_change.clear()
            await First(ValueChange(dut.EN), ValueChange(dut.SEN), ValueChange(dut.SRSTB),
                        self.sensor_change.wait())

    def move(self, point, plant_temp=None):
        """A new supply and temperature point: new sensor clocks and a new plant."""
        self.point = point
        self.parameters = sampled.nominal(point.corner, point.temp if plant_temp is None else plant_temp)
        self.flush()
        self.plant = sampled.Plant(self.parameters, self.n, self.code, self.plant.vctrl)
        self.sensor_change.set()

    def stop_sensor(self, sckc=False, sckr=False):
        self.sckc_stopped = sckc
        self.sckr_stopped = sckr
        self.sensor_change.set()

    # --------------------------------------------------------------------------------------
    # Reference control, applied from the next period
    # --------------------------------------------------------------------------------------
    def stop_ref(self, stuck):
        self.ref_mode = "high_next" if stuck else "low_next"

    def start_ref(self):
        self.ref_mode = "run"
        self.ref_changes.append((now_ps() - now_ps() % REF_PERIOD_PS + REF_PERIOD_PS, "run"))

    # --------------------------------------------------------------------------------------
    # Records
    # --------------------------------------------------------------------------------------
    async def _watch(self, name):
        handle = getattr(self.dut, name)
        while True:
            await ValueChange(handle)
            value = level(handle)
            if value is None and self.reset_done is not None:
                self.unknown.add(name)
            self.events.append((now_ps(), name, value))

    def miss(self, text):
        self.misses.append(text)

    def miss_once(self, text):
        if text not in self.misses:
            self.misses.append(text)

    def expect(self, condition, text):
        if not condition:
            self.miss(text)
        return condition

    # --------------------------------------------------------------------------------------
    # Registers on REF
    # --------------------------------------------------------------------------------------
    async def write(self, name, data):
        dut = self.dut
        ready = self.reset_done + WRITE_AFTER_RESET * REF_PERIOD_PS
        if now_ps() < ready:
            await Timer(ready - now_ps(), "ps")
        await FallingEdge(dut.REF)
        dut.ADDR.value = REGISTER[name]
        dut.WDATA.value = data
        dut.WE.value = 1
        await RisingEdge(dut.REF)
        await FallingEdge(dut.REF)
        dut.WE.value = 0
        dut.WDATA.value = 0
        return now_ps()

    async def read(self, name):
        self.dut.ADDR.value = REGISTER[name]
        await Timer(1, "ps")
        return level(self.dut.RDATA)

    async def wait_for(self, name, value, limit_ps):
        return await self.wait_any([(name, value)], limit_ps)

    async def wait_any(self, targets, limit_ps):
        """Time at which any (output, level) of targets holds, or None at the limit."""
        handles = [(getattr(self.dut, name), value) for name, value in targets]
        end = now_ps() + limit_ps
        while all(level(handle) != value for handle, value in handles):
            remaining = end - now_ps()
            if remaining <= 0:
                return None
            await First(*[ValueChange(handle) for handle, _ in handles], Timer(remaining, "ps"))
        return now_ps()


# ------------------------------------------------------------------------------------------
# Model predictions
# ------------------------------------------------------------------------------------------

def predicted(harness, n, code):
    offsets = {"window_lo": harness.offsets[0], "window_hi": harness.offsets[1]}
    return sampled.acquire(harness.parameters, n, code, offsets=offsets)


def search_code(parameters, n, preset, direction, codes=2):
    """Nearest code in one direction from which the model's band search runs through at
    least `codes` codes."""
    for distance in range(1, STEP_SEARCH + 1):
        code = preset + direction * distance
        if not 0 <= code < 2 ** plan.BAND_BITS:
            return None
        outcome = sampled.acquire(parameters, n, code)
        if len(outcome.codes) >= codes and not outcome.error:
            return code
    return None


# ------------------------------------------------------------------------------------------
# Checks shared by the cases
# ------------------------------------------------------------------------------------------

async def check_calibration(harness, n, point=None):
    """NR, DC and STATUS against the model's count and mapper."""
    point = point or harness.point
    nr = await harness.read("NR")
    dc = await harness.read("DC")
    status = await harness.read("STATUS")
    harness.figures["nr"] = nr
    if not harness.expect(nr is not None and (nr & 0x3FF) in point.counts(),
                          f"NR reads {nr}, the model counts {point.counts()} at {point.name}"):
        return
    nr &= 0x3FF
    harness.expect(dc is not None and (dc & 0xFFFF) == mapper.dc_ps(nr, TABLE),
                   f"DC reads {dc}, the mapper gives {mapper.dc_ps(nr, TABLE)} ps for Nr = {nr}")
    harness.expect(status is not None and (status >> 7) & 1 == 1,
                   f"STATUS {status} does not flag the calibration valid")


async def check_acquisition(harness, since, n, allowed, *, override=None):
    """One release after `since`: preset, sequencing, band codes, ERR and lock, all
    against the model's prediction for the code that was preset."""
    end = now_ps()
    release = harness.first("DIVRSTB", 1, after=since, before=end)
    if not harness.expect(release is not None, "no release (DIVRSTB never rose)"):
        return None
    harness.figures["release_ns"] = ns(release - harness.reset_done)

    # released together on one REF edge
    for name, value in (("CPEN", 1), ("PRE", 0)):
        moved = harness.first(name, value, after=since, before=end)
        harness.expect(moved is not None and abs(moved - release) < REF_PERIOD_PS,
                       f"{name} did not move with DIVRSTB at {ns(release):.0f} ns")
    refs = [edge for edge in harness.ref_edges if since * 1e-12 < edge < release * 1e-12]
    harness.expect(len(refs) >= plan.REF_EDGES_BEFORE_RELEASE,
                   f"released after {len(refs)} REF edges, {plan.REF_EDGES_BEFORE_RELEASE} needed")
    vctrl = harness.vctrl_from(release)
    vpreset = plan.vpreset(vdd_of(harness.point))
    harness.expect(vctrl is not None and abs(vctrl - vpreset) <= PRESET_TOLERANCE_V,
                   f"VCTRL {vctrl} V at release, VPRESET {vpreset:.4f} V")

    # preset code
    preset = harness.value_at("BAND", release)
    harness.figures["preset"] = preset
    if override is not None:
        harness.expect(preset == override, f"preset {preset}, override {override}")
        model_code = override
    else:
        harness.expect(preset in allowed, f"preset {preset}, the model gives {allowed}")
        model_code = preset if preset in allowed else allowed[0]
    outcome = predicted(harness, n, model_code)
    harness.figures["model_lock_ns"] = outcome.lock_ns
    if outcome.locked:
        settled = release + int(outcome.lock_ns * 1000) + 2 * LOCK_EDGES * REF_PERIOD_PS
        if now_ps() < settled:
            await Timer(settled - now_ps(), "ps")
        end = now_ps()

    # fast-lock gear from release
    gear_on = harness.value_at("GEAR", release + REF_PERIOD_PS // 2)
    gear_off = harness.first("GEAR", 0, after=release, before=end)
    harness.expect(gear_on == 1, "GEAR low at release")
    if gear_off is not None:
        cycles = (gear_off - release) / REF_PERIOD_PS
        harness.expect(abs(cycles - plan.GEAR_REF_CYCLES) <= 1 or len(outcome.codes) > 1,
                       f"GEAR high for {cycles:.1f} REF cycles, {plan.GEAR_REF_CYCLES} planned")
    check_lock_after_gear(harness, release, end)

    # band codes and the outcome
    codes = harness.codes_between(release, end)
    harness.figures["codes"] = codes
    harness.expect(codes == list(outcome.codes),
                   f"band codes {codes}, the model steps {list(outcome.codes)}")
    if outcome.error:
        err = harness.first("ERR", 1, after=release, before=end)
        harness.expect(err is not None, "ERR never rose where the model's band search fails")
        if err is not None:
            harness.expect(harness.value_at("PRE", end) == 1 and harness.value_at("CPEN", end) == 0,
                           "preset not held or pump on after ERR")
            status = await harness.read("STATUS")
            harness.expect(status is not None and (status >> 9) & 7 == CAUSE["band_step"],
                           f"STATUS {status} gives cause {None if status is None else (status >> 9) & 7}, "
                           f"{CAUSE['band_step']} expected")
        return release
    harness.expect(not harness.changes("ERR", 1, after=release, before=end),
                   "ERR rose where the model predicts no error")
    # LOCK is counted after the gear, which a late step moves on
    lock = harness.first("LOCK", 1, after=release, before=end)
    moved = [time_ps for time_ps, name, _ in harness.events if name == "BAND" and release < time_ps <= end]
    gear_end = max(moved, default=release) + plan.GEAR_REF_CYCLES * REF_PERIOD_PS
    bound = (max(release + max(outcome.lock_ns, LOCK_TIME_NS) * 1000, gear_end + sampled.LOCK_AFTER_GEAR_REF * REF_PERIOD_PS)
             + plan.LOCK_WINDOW_REF * REF_PERIOD_PS)
    if harness.expect(lock is not None and lock <= bound,
                      f"LOCK at {None if lock is None else ns(lock - release)} ns after release, "
                      f"bound {ns(bound - release):.0f} ns (model {outcome.lock_ns:.0f} ns)"):
        harness.figures["lock_ns"] = ns(lock - release)
        harness.expect(not harness.changes("LOCK", 0, after=lock, before=end), "LOCK dropped after lock")
        check_wck_stopped(harness)
    harness.expect(harness.value_at("LOL", end) == 0, "LOL high at the end")
    errors = harness.phase_errors()
    worst = max((abs(error) for error in errors), default=None)
    harness.figures["phase_error_ps"] = None if worst is None else worst * 1e12
    harness.expect(worst is not None and len(errors) == LOCK_EDGES and worst < LOCK_ERROR_S,
                   f"plant phase error {harness.figures['phase_error_ps']} ps at the end")
    return release


def check_lock_after_gear(harness, since, end):
    """LOCK never rises while GEAR is high, nor before the lock windows after the gear."""
    windows = sampled.LOCK_AFTER_GEAR_REF * REF_PERIOD_PS
    for lock in harness.changes("LOCK", 1, after=since, before=end):
        gear_fall = max(harness.changes("GEAR", 0, after=since, before=lock), default=None)
        if harness.value_at("GEAR", lock) != 0 or gear_fall is None:
            harness.miss(f"LOCK rose with GEAR high, {ns(lock - since):.0f} ns after release")
        elif lock - gear_fall < windows:
            harness.miss(f"LOCK rose {ns(lock - gear_fall):.0f} ns after GEAR fell, the lock windows "
                         f"take {ns(windows):.0f} ns")
        else:
            harness.figures["gear_to_lock_ns"] = ns(lock - gear_fall)


def check_wck_stopped(harness):
    """No WCK edge anywhere in the case while LOCK is high."""
    moved = harness.changes_while("WCK", "LOCK")
    harness.figures["wck_edges_locked"] = len(moved)
    if moved:
        harness.miss(f"WCK moved {len(moved)} times while LOCK was high, first "
                     f"{ns(moved[0] - harness.reset_done):.1f} ns after reset")


def check_held(harness, since, end=None):
    """Preset held and pump off: no release at all."""
    end = end or now_ps()
    harness.expect(not harness.changes("DIVRSTB", 1, after=since, before=end), "dividers released")
    harness.expect(not harness.changes("CPEN", 1, after=since, before=end), "pump enabled")
    harness.expect(not harness.changes("PRE", 0, after=since, before=end), "preset opened")


def check_known(harness):
    harness.expect(not harness.unknown, f"outputs unknown after reset: {sorted(harness.unknown)}")


def lock_limit(point):
    """From reset release: calibration with margin, the REF edges and a slow acquisition."""
    return int(1.5 * point.calibration_ps()) + 2_000_000


# ------------------------------------------------------------------------------------------
# Case bodies
# ------------------------------------------------------------------------------------------

async def normal_start(dut, n, *, override_offset=0, code=None, offsets=(0.0, 0.0), ref="run"):
    harness = Harness(dut, TT, n=n, offsets=offsets, ref=ref)
    await harness.start()
    await harness.reset()
    since = harness.reset_done
    allowed = TT.codes(n, TABLE)
    if n != 24:
        await harness.write("NDIV", n)
    override = None
    if code is not None or override_offset:
        override = code if code is not None else allowed[0] + override_offset
        await harness.write("BAND", override | 1 << 5)
    await harness.wait_any([("LOCK", 1), ("ERR", 1)], lock_limit(TT))
    await Timer(HOLD_PS, "ps")
    await check_calibration(harness, n)
    await check_acquisition(harness, since, n, allowed, override=override)
    harness.expect(not harness.changes("LOL", 1, after=since), "LOL rose in a normal start")
    check_known(harness)
    return harness


async def late_start(dut):
    harness = Harness(dut, TT, ref="low")
    await harness.start()
    await harness.reset()
    await Timer(int(1.5 * TT.calibration_ps()), "ps")
    arrival = now_ps()
    check_held(harness, harness.reset_done)
    harness.start_ref()
    await harness.wait_any([("LOCK", 1), ("ERR", 1)], 2_000_000 + 20 * REF_PERIOD_PS)
    await Timer(HOLD_PS, "ps")
    await check_calibration(harness, 24)
    release = await check_acquisition(harness, arrival, 24, TT.codes(24, TABLE))
    if release is not None:
        harness.figures["ref_release_ns"] = ns(release - arrival)
    check_known(harness)
    return harness


async def outage(dut, n, stuck, moved):
    harness = Harness(dut, TT, n=n)
    await harness.start()
    await harness.reset()
    if n != 24:
        await harness.write("NDIV", n)
    await harness.wait_for("LOCK", 1, lock_limit(TT))
    await Timer(HOLD_PS, "ps")
    harness.expect(level(dut.LOCK) == 1, "no lock before the outage")

    # REF stops
    harness.stop_ref(stuck)
    await Timer(2 * REF_PERIOD_PS, "ps")
    mode_start = [time_ps for time_ps, mode in harness.ref_changes if mode in ("low", "high")][-1]
    missing = mode_start + REF_RISE_PS
    fb_period_ps = 1e12 * n / harness.plant.frequency_hz
    bound = missing + plan.MISSING_REF_FB * fb_period_ps
    await Timer(int(plan.MISSING_REF_FB * fb_period_ps) + REF_PERIOD_PS, "ps")
    for name, value in (("LOL", 1), ("LOCK", 0), ("CPEN", 0), ("PRE", 1)):
        moved_at = harness.first(name, value, after=missing - REF_PERIOD_PS)
        harness.expect(moved_at is not None and moved_at <= bound,
                       f"{name} {'rose' if value else 'fell'} at "
                       f"{None if moved_at is None else ns(moved_at - missing)} ns after the first "
                       f"missing REF edge, bound {plan.MISSING_REF_FB} FB periods "
                       f"({ns(bound - missing):.1f} ns)")
    lol = harness.first("LOL", 1, after=missing - REF_PERIOD_PS)
    harness.figures["lol_ns"] = None if lol is None else ns(lol - missing)

    # supply and temperature move, so a new calibration is due
    harness.move(moved)
    await Timer(int(1.5 * moved.calibration_ps()) + 1_000_000, "ps")
    harness.flush()
    vctrl = harness.plant.vctrl
    vpreset = plan.vpreset(vdd_of(moved))
    harness.expect(abs(vctrl - vpreset) <= OUTAGE_VPRESET_TOLERANCE_V,
                   f"VCTRL {vctrl:.4f} V at the end of the outage, VPRESET {vpreset:.4f} V")
    harness.expect(level(dut.CPEN) == 0 and level(dut.PRE) == 1, "pump on or preset open in the outage")

    # REF returns
    harness.start_ref()
    back = now_ps()
    await harness.wait_any([("LOCK", 1), ("ERR", 1)], 2_000_000 + 20 * REF_PERIOD_PS)
    await Timer(HOLD_PS, "ps")
    await check_calibration(harness, n, moved)
    release = await check_acquisition(harness, back, n, moved.codes(n, TABLE))
    if release is not None:
        harness.figures["ref_release_ns"] = ns(release - back)
        harness.figures["relock_ns"] = harness.figures.get("lock_ns", 0.0) + ns(release - back)
    check_known(harness)
    return harness


async def calibration_error(dut, point, causes, ref, sckc=False, sckr=False, limit=None):
    harness = Harness(dut, point, ref=ref)
    harness.stop_sensor(sckc, sckr)
    await harness.start()
    await harness.reset()
    limit = limit or 2 * TT.calibration_ps()
    err = await harness.wait_for("ERR", 1, limit)
    await Timer(HOLD_PS, "ps")
    if harness.expect(err is not None, f"ERR low {ns(limit):.0f} ns after reset"):
        harness.figures["err_ns"] = ns(err - harness.reset_done)

    # The status register sits in the REF domain, so without REF its cause is read only
    # once REF arrives, and ERR and the preset must then hold.
    if ref != "run":
        harness.start_ref()
        await Timer(2 * plan.LOCK_WINDOW_REF * REF_PERIOD_PS, "ps")
        harness.expect(level(dut.ERR) == 1, "ERR cleared when REF arrived")
    status = await harness.read("STATUS")
    found = None if status is None else (status >> 9) & 7
    harness.figures["cause"] = found
    expected = [CAUSE[cause] for cause in causes]
    harness.expect(found in expected, f"error cause {found}, {' or '.join(map(str, expected))} "
                                      f"({', '.join(causes)}) expected")
    harness.expect(level(dut.PRE) == 1 and level(dut.CPEN) == 0, "preset not held or pump on")
    check_held(harness, harness.reset_done)
    check_known(harness)
    return harness


async def locked_then(dut, action):
    """Lock at N = 24, then apply a register action and check the next acquisition."""
    harness = Harness(dut, TT, n=24)
    await harness.start()
    await harness.reset()
    await harness.wait_for("LOCK", 1, lock_limit(TT))
    await Timer(HOLD_PS, "ps")
    harness.expect(level(dut.LOCK) == 1, "no lock before the register action")
    code = level(dut.BAND)
    since = await action(harness)
    if await harness.wait_for("DIVRSTB", 0, 20 * REF_PERIOD_PS) is not None:
        await harness.wait_for("DIVRSTB", 1, lock_limit(TT))
        await harness.wait_any([("LOCK", 1), ("ERR", 1)], lock_limit(TT))
    await Timer(HOLD_PS, "ps")
    return harness, since, code


# ------------------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------------------

async def case_start_n14(dut):
    return await normal_start(dut, 14)


async def case_start_n24(dut):
    harness = await normal_start(dut, 24)
    pre = harness.first("PRE", 0, after=harness.reset_done)
    settle = plan.PRESET_SETTLE_SCKC * TT.sckc_ps
    harness.expect(pre is not None and pre - harness.reset_done >= settle,
                   f"PRE held {None if pre is None else ns(pre - harness.reset_done)} ns from reset, "
                   f"the settling count alone is {ns(settle):.0f} ns")
    lock = harness.figures.get("lock_ns")
    harness.expect(lock is not None and abs(lock - plan.LOCK_NS) <= ns(REF_PERIOD_PS),
                   f"LOCK {lock} ns after release without a step, the plan gives {plan.LOCK_NS:.0f} ns")
    return harness


async def case_ref_late(dut):
    return await late_start(dut)


async def case_outage_n24(dut):
    return await outage(dut, 24, stuck=0, moved=SS)


async def case_outage_n14(dut):
    return await outage(dut, 14, stuck=1, moved=FF)


async def case_range_fail(dut):
    point = out_of_range(TABLE, TT)
    assert not point.in_range(TABLE), "the low-ratio point passes the model's range check"
    return await calibration_error(dut, point, ("nr_range",), ref="low")


async def case_sckc_stop_noref(dut):
    return await calibration_error(dut, TT, ("sckc_stopped",), ref="low", sckc=True)


async def case_sckc_stop_ref(dut):
    return await calibration_error(dut, TT, ("sckc_stopped",), ref="run", sckc=True)


async def case_sckr_stop_noref(dut):
    return await calibration_error(dut, TT, ("sckr_stopped",), ref="low", sckr=True)


async def case_sckr_stop_ref(dut):
    return await calibration_error(dut, TT, ("sckr_stopped",), ref="run", sckr=True)


async def case_sckr_fast(dut):
    point = FF.scaled("ff, SCKR three times fast", 1 / 3)
    assert not point.in_range(TABLE), "three times the ff count passes the model's range check"
    return await calibration_error(dut, point, point.count_causes(NR_FULL), ref="run")


async def case_sckr_overrun(dut):
    point = FF.scaled("ff, SCKR past the NR field", FF.ratio_count / (OVERRUN * (NR_FULL + 1)))
    assert min(point.counts()) > NR_FULL, "the overrun point does not overrun the NR field"
    return await calibration_error(dut, point, ("nr_saturated",), ref="run")


async def case_sensor_stop_ref(dut):
    return await calibration_error(dut, TT, ("sckc_stopped", "sckr_stopped", "timeout"), ref="run",
                                   sckc=True, sckr=True, limit=TIMEOUT_LIMIT_PS)


async def case_sensor_stop_noref(dut):
    # With no clock at all the logic can only hold its reset values, so ERR is due once REF
    # arrives, from the REF side's time-out.
    harness = Harness(dut, TT, ref="low")
    harness.stop_sensor(True, True)
    await harness.start()
    await harness.reset()
    await Timer(2 * TT.calibration_ps(), "ps")
    harness.expect(level(dut.PRE) == 1 and level(dut.CPEN) == 0 and level(dut.DIVRSTB) == 0,
                   "preset not held, pump on or dividers released with no clock running")
    arrival = now_ps()
    harness.start_ref()
    err = await harness.wait_for("ERR", 1, TIMEOUT_LIMIT_PS)
    await Timer(HOLD_PS, "ps")
    if harness.expect(err is not None, f"ERR low {ns(TIMEOUT_LIMIT_PS):.0f} ns after REF arrived"):
        harness.figures["err_ns"] = ns(err - arrival)
    status = await harness.read("STATUS")
    found = None if status is None else (status >> 9) & 7
    harness.figures["cause"] = found
    expected = [CAUSE[cause] for cause in ("sckc_stopped", "sckr_stopped", "timeout")]
    harness.expect(found in expected, f"error cause {found}, {' or '.join(map(str, expected))} expected")
    harness.expect(level(dut.PRE) == 1 and level(dut.CPEN) == 0, "preset not held or pump on")
    check_held(harness, harness.reset_done)
    check_known(harness)
    return harness


async def case_lock_loss(dut):
    harness = Harness(dut, TT, n=24)
    await harness.start()
    await harness.reset()
    await harness.wait_for("LOCK", 1, lock_limit(TT))
    await Timer(HOLD_PS, "ps")
    harness.expect(level(dut.LOCK) == 1, "no lock before the loss")

    # The ring slows as from tt 27 C to ss 125 C, faster than the pump can follow, and the
    # sensor reads the ss fit point from then on.
    since = now_ps()
    harness.move(SS, plant_temp=LOSS_TEMP)
    limit = LOSS_WINDOWS * plan.LOCK_WINDOW_REF * REF_PERIOD_PS
    lol = await harness.wait_for("LOL", 1, limit)
    if harness.expect(lol is not None, f"LOL low {ns(limit):.0f} ns after the slip"):
        harness.figures["lol_ns"] = ns(lol - since)
        await Timer(REF_PERIOD_PS, "ps")
        cleared = harness.first("LOCK", 0, after=since)
        harness.expect(cleared is not None and cleared <= lol + REF_PERIOD_PS, "LOCK still high after LOL")
    if await harness.wait_for("DIVRSTB", 0, limit) is not None:
        await harness.wait_for("DIVRSTB", 1, lock_limit(SS))
        await harness.wait_any([("LOCK", 1), ("ERR", 1)], lock_limit(SS))
    await Timer(HOLD_PS, "ps")

    # restart from calibration
    harness.expect(harness.first("SEN", 1, after=since) is not None, "no new calibration after the loss")
    await check_calibration(harness, 24)
    await check_acquisition(harness, since, 24, SS.codes(24, TABLE))
    check_known(harness)
    return harness


async def case_override_low(dut):
    return await normal_start(dut, 24, override_offset=-1)


async def case_override_high(dut):
    return await normal_start(dut, 24, override_offset=1)


async def stepping(dut, n, direction, codes=2):
    preset = TT.codes(n, TABLE)[0]
    parameters = sampled.nominal(TT.corner, TT.temp)
    code = search_code(parameters, n, preset, direction, codes)
    if code is None:
        harness = Harness(dut, TT)
        harness.miss(f"the model's search runs through {codes} codes from no preset within "
                     f"{STEP_SEARCH} codes {'above' if direction > 0 else 'below'} the preset {preset}")
        return harness
    harness = await normal_start(dut, n, code=code)
    harness.figures["override"] = code
    return harness


# Each direction is searched at the N whose preset leaves it room: below the N = 14 preset
# (near code 20) and above the N = 24 preset (near code 7).
async def case_step_down(dut):
    return await stepping(dut, 14, -1)


async def case_step_up(dut):
    return await stepping(dut, 24, 1)


async def case_step_far(dut):
    return await stepping(dut, 24, 1, codes=FAR_CODES)


# WLO held high walks the search up to code 31, where one more step is asked for.
async def case_step_end_err(dut):
    code = 2 ** plan.BAND_BITS - 2
    harness = await normal_start(dut, 14, code=code, offsets=(STUCK_OFFSET_V, 0.0))
    harness.figures["override"] = code
    return harness


# LOCK must come from the lock windows counted after the gear, so that the gear's exit
# charge lands before it. The preset is one that the model steps, so the gear runs twice.
async def case_lock_after_gear(dut):
    harness = await stepping(dut, 24, 1)
    if "override" not in harness.figures:
        return harness
    found = harness.figures.get("gear_to_lock_ns")
    windows = ns(sampled.LOCK_AFTER_GEAR_REF * REF_PERIOD_PS)
    if harness.expect(found is not None, "no LOCK after the gear's end"):
        harness.expect(found <= windows + ns(LOCK_LATENCY_REF * REF_PERIOD_PS),
                       f"LOCK {found:.0f} ns after GEAR fell, the lock windows take {windows:.0f} ns")
    return harness


async def case_n_change(dut):
    async def action(harness):
        return await harness.write("NDIV", 14)
    harness, since, _ = await locked_then(dut, action)
    await check_acquisition(harness, since, 14, TT.codes(14, TABLE))
    harness.expect(not harness.changes("SEN", 1, after=since), "an N change recalibrated")
    check_known(harness)
    return harness


async def case_reacquire(dut):
    async def action(harness):
        return await harness.write("COMMAND", 1)
    harness, since, code = await locked_then(dut, action)
    harness.expect(harness.first("PRE", 1, after=since) is not None, "PRE not asserted by re-acquire")
    await check_acquisition(harness, since, 24, [code], override=code)
    check_known(harness)
    return harness


# C0 is moved by 4 ps through the crossing while the sensor runs. C2 is written with its
# upper three bits set, which the 29-bit field ignores.
async def case_coefficient_write(dut):
    harness = Harness(dut, TT, n=24)
    await harness.start()
    await harness.reset()
    since = harness.reset_done
    table = copy.deepcopy(TABLE)
    c0, _, c2 = table["fixed_point"]["coefficients"]
    table["fixed_point"]["coefficients"][0] = c0 + C0_SHIFT
    await harness.write("C0", (c0 + C0_SHIFT) & 0xFFFFFFFF)
    await harness.write("C2", (c2 & 0xFFFFFFFF) | UPPER_BITS)
    await harness.wait_any([("LOCK", 1), ("ERR", 1)], lock_limit(TT))
    await Timer(HOLD_PS, "ps")

    for name, value in (("C0", c0 + C0_SHIFT), ("C2", c2)):
        read = await harness.read(name)
        harness.expect(read == value & 0xFFFFFFFF, f"{name} reads {read}, {value & 0xFFFFFFFF} expected")
    nr = await harness.read("NR")
    dc = await harness.read("DC")
    harness.figures["nr"], harness.figures["dc"] = nr, dc
    if harness.expect(nr in TT.counts(), f"NR reads {nr}, the model counts {TT.counts()}"):
        harness.expect(dc == mapper.dc_ps(nr, table) != mapper.dc_ps(nr, TABLE),
                       f"DC reads {dc}, the written C0 gives {mapper.dc_ps(nr, table)} ps")
    await check_acquisition(harness, since, 24, TT.codes(24, table))
    check_known(harness)
    return harness


async def case_window_plus(dut):
    return await normal_start(dut, 24, offsets=(COMPARATOR_OFFSET_V, COMPARATOR_OFFSET_V))


async def case_window_minus(dut):
    return await normal_start(dut, 24, offsets=(-COMPARATOR_OFFSET_V, -COMPARATOR_OFFSET_V))


# ------------------------------------------------------------------------------------------
# cocotb entry points, one test a case
# ------------------------------------------------------------------------------------------

def record(name, harness, error=None):
    path = os.environ.get("RTL_BENCH_RESULTS")
    if not path:
        return
    entry = {"case": name,
             "misses": [] if harness is None else harness.misses,
             "figures": {} if harness is None else harness.figures,
             "error": error}
    with open(path, "a") as stream:
        stream.write(json.dumps(entry) + "\n")


def make_test(name):
    body = globals()[f"case_{name}"]

    async def run_case(dut):
        try:
            harness = await body(dut)
        except AssertionError as error:
            record(name, None, f"bench assertion: {error}")
            raise
        except Exception:
            record(name, None, traceback.format_exc(limit=4))
            raise
        finally:
            while ACTIVE:
                ACTIVE.pop().close()
        record(name, harness)
        assert not harness.misses, "; ".join(harness.misses)

    run_case.__name__ = name
    run_case.__qualname__ = name
    return cocotb.test(run_case)


for _case in CASES:
    globals()[_case] = make_test(_case)
