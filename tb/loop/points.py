# ==========================================================================================
# points.py  sensor clock points and case names of the loop bench
# ==========================================================================================
import dataclasses
import math

from model import mapper, plan

# Each plant step starts 1 ps after a REF rising edge, so that outputs moved by that edge
# (the release above all) reach the plant with 1 ps of latency instead of a whole step.
REF_PERIOD_PS = 4000
REF_RISE_PS = REF_PERIOD_PS - 1
REF_FALL_PS = REF_RISE_PS - REF_PERIOD_PS // 2

# A count may land on either side of the ratio, and the stop crossing may shift the window
# by one SCKR edge, so the model allows one count either way of floor and ceiling.
COUNT_SLACK = 1

CASES = (
    "start_n14",
    "start_n24",
    "ref_late",
    "outage_n24",
    "outage_n14",
    "range_fail",
    "sckc_stop_noref",
    "sckc_stop_ref",
    "sckr_stop_noref",
    "sckr_stop_ref",
    "sckr_fast",
    "sckr_overrun",
    "sensor_stop_ref",
    "sensor_stop_noref",
    "lock_loss",
    "override_low",
    "override_high",
    "step_down",
    "step_up",
    "step_far",
    "step_end_err",
    "lock_after_gear",
    "n_change",
    "reacquire",
    "coefficient_write",
    "window_plus",
    "window_minus",
)


def even_ps(value):
    return 2 * int(round(value / 2))


@dataclasses.dataclass(frozen=True)
class SensorPoint:
    """Sensor clocks of one supply and temperature point, in whole even ps."""

    name: str
    corner: str
    temp: float
    sckc_ps: int
    sckr_ps: int

    @property
    def ratio_count(self):
        return plan.SENSOR_NC * self.sckc_ps / self.sckr_ps

    def counts(self):
        low = math.floor(self.ratio_count) - COUNT_SLACK
        high = math.ceil(self.ratio_count) + COUNT_SLACK
        return list(range(low, high + 1))

    def codes(self, n, table):
        """Every preset code that the allowed counts give, in the model's mapper."""
        return sorted({mapper.preset_code(count, n, table) for count in self.counts()})

    def in_range(self, table):
        return all(mapper.in_range(count, table) for count in self.counts())

    def count_causes(self, full):
        """Error causes the allowed counts give: past a counter's full value the count
        saturates, below it the ratio is out of range."""
        causes = []
        if min(self.counts()) <= full:
            causes.append("nr_range")
        if max(self.counts()) > full:
            causes.append("nr_saturated")
        return tuple(causes)

    def calibration_ps(self):
        """Enable wait, count window and preset settling, all on SCKC."""
        cycles = plan.ENABLE_WAIT_SCKC + plan.SENSOR_NC + plan.PRESET_SETTLE_SCKC
        return cycles * self.sckc_ps

    def scaled(self, name, sckr_factor):
        return dataclasses.replace(self, name=name, sckr_ps=even_ps(self.sckr_ps * sckr_factor))


def fit_point(table, corner):
    """The mapper's own fit point: SCKC is 8 Dc and SCKR is SCKC x 64 / Nr."""
    for point in table["fit_points"]:
        if point["corner"] == corner:
            sckc = even_ps(plan.SENSOR_DIVIDE * point["dc_ps"])
            sckr = even_ps(sckc * plan.SENSOR_NC / point["nr"])
            return SensorPoint(f"{corner} {point['temp']:g} C {point['vdd']:g} V", corner,
                               point["temp"], sckc, sckr)
    raise mapper.MapperError(f"the mapper table has no fit point at {corner}")


def out_of_range(table, base, name="low ratio"):
    """SCKR slowed until the count sits 10 % below the lower end of the range check."""
    low = table["nr_range"][0]
    sckr = even_ps(base.sckc_ps * plan.SENSOR_NC / (0.9 * low))
    return dataclasses.replace(base, name=name, sckr_ps=sckr)
