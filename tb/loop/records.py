# ==========================================================================================
# records.py  output events, plant samples and edge times of one case
# ==========================================================================================
import bisect

LOCK_EDGES = 10


class Record:
    """What a case saw: output changes (ps, name, value), VCTRL at the start of each plant
    step that runs (ps, volts), and the plant's REF and FB edge times in seconds."""

    def __init__(self):
        self.events = []
        self.samples = []
        self.ref_edges = []
        self.fb_edges = []

    def value_at(self, name, when):
        found = None
        for time_ps, event_name, value in self.events:
            if time_ps > when:
                break
            if event_name == name:
                found = value
        return found

    def changes(self, name, value, after=0, before=None):
        return [time_ps for time_ps, event_name, event_value in self.events
                if event_name == name and event_value == value and time_ps > after
                and (before is None or time_ps <= before)]

    def first(self, name, value, after=0, before=None):
        found = self.changes(name, value, after, before)
        return found[0] if found else None

    def changes_while(self, name, flag):
        """Times at which name changed with flag at 1 both just before and at the change.
        A change on the very edge where flag rises or falls is not counted."""
        flag_times = [time_ps for time_ps, event_name, _ in self.events if event_name == flag]
        flag_values = [value for _, event_name, value in self.events if event_name == flag]
        found = []
        for time_ps, event_name, _ in self.events:
            if event_name != name:
                continue
            before = bisect.bisect_left(flag_times, time_ps)
            at = bisect.bisect_right(flag_times, time_ps)
            if before and at and flag_values[before - 1] == 1 and flag_values[at - 1] == 1:
                found.append(time_ps)
        return found

    def codes_between(self, start, end):
        codes = [self.value_at("BAND", start)]
        for time_ps, name, value in self.events:
            if name == "BAND" and start < time_ps <= end and value != codes[-1]:
                codes.append(value)
        return codes

    def vctrl_from(self, when):
        """VCTRL at the first plant step that starts at or after `when`."""
        for time_ps, vctrl in self.samples:
            if time_ps >= when:
                return vctrl
        return None

    def phase_errors(self, count=LOCK_EDGES):
        """FB minus REF at the last REF edges, from the plant's own edge times."""
        errors = []
        for reference in self.ref_edges[-count - 1:-1]:
            if not self.fb_edges:
                break
            nearest = min(self.fb_edges[-4 * count:], key=lambda fb: abs(fb - reference))
            errors.append(nearest - reference)
        return errors
