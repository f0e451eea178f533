"""Segment current figures per edge and at any toggle rate."""

from dataclasses import dataclass, asdict

import numpy as np

from .. import CharacterisationError

REVERSE_SHARE_LIMIT = 0.10
SETTLE_FRACTION = 0.01


def integral(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise CharacterisationError(f"window {start:.4g} to {stop:.4g} s lies outside the run (0 to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(y, t))


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def rms(time, values, start, stop):
    return float(np.sqrt(integral(time, np.square(values), start, stop) / (stop - start)))


def crossing(time, values, level, start, rising):
    time, values = np.asarray(time, float), np.asarray(values, float)
    index = max(int(np.searchsorted(time, start)) - 1, 0)
    above = values[index:] > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for hit in index + hits:
        moment = time[hit] + (level - values[hit]) * (time[hit + 1] - time[hit]) / (values[hit + 1] - values[hit])
        if moment >= start:
            return float(moment)
    raise CharacterisationError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g} s")


@dataclass
class Edge:
    charge: float
    square: float
    peak: float
    settle: float


@dataclass
class SegmentFigures:
    name: str
    branch: str
    rise: Edge
    fall: Edge
    forward_charge: float
    reverse_charge: float

    @property
    def reverse_share(self):
        return self.reverse_charge / self.forward_charge if self.forward_charge > 0 else float("inf")

    @property
    def net_charge(self):
        return abs(self.rise.charge + self.fall.charge)

    @property
    def peak(self):
        return max(self.rise.peak, self.fall.peak)

    def as_dict(self):
        return {**asdict(self), "reverse_share": self.reverse_share}


def settle_time(time, values, start, stop, threshold):
    time, values = np.asarray(time, float), np.asarray(values, float)
    inside = (time >= start) & (time <= stop)
    loud = np.nonzero(np.abs(values[inside]) > threshold)[0]
    if not len(loud):
        return 0.0
    last = time[inside][loud[-1]]
    if last >= time[inside][-1]:
        raise CharacterisationError(f"the current has not settled to {threshold:.3g} A by {stop:.4g} s; lengthen the half period")
    return float(last - start)


def segment_figures(name, branch, sense, time, current, rise, fall, start_rise, start_fall):
    """Current is positive from the segment's start to its end. sense (+1 or -1) is the sign of the
    forward current in that frame, which runs from iovdd towards the pad for pull_up, from the pad
    towards iovss for pull_down, and towards the pad for output.

    Settling counts from the input's 50% times, not from the window starts.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if branch not in ("pull_up", "pull_down", "output"):
        raise CharacterisationError(f"segment {name} has an unknown branch {branch!r}")
    span = (time >= rise[0]) & (time <= fall[1])
    peak_all = float(np.max(np.abs(current[span])))
    if peak_all == 0:
        raise CharacterisationError(f"segment {name} carries no current")
    threshold = SETTLE_FRACTION * peak_all
    edges = []
    for (start, stop), origin in ((rise, start_rise), (fall, start_fall)):
        window = (time >= start) & (time <= stop)
        edges.append(Edge(integral(time, current, start, stop), rms(time, current, start, stop) ** 2 * (stop - start),
                          float(np.max(np.abs(current[window]))), settle_time(time, current, origin, stop, threshold)))
    rise_edge, fall_edge = edges
    directed = sense * current
    forward = integral(time, np.clip(directed, 0, None), rise[0], fall[1])
    reverse = integral(time, np.clip(-directed, 0, None), rise[0], fall[1])
    figures = SegmentFigures(name, branch, rise_edge, fall_edge, forward, reverse)
    check_map(figures, sense)
    return figures


def check_map(figures, sense):
    name, branch = figures.name, figures.branch
    rise, fall = sense * figures.rise.charge, sense * figures.fall.charge
    if branch == "output":
        if not (rise > 0 > fall):
            raise CharacterisationError(f"output segment {name} does not carry charge to the pad as it rises and back as it falls")
        return
    main, edge = (rise, "rises") if branch == "pull_up" else (fall, "falls")
    if main <= 0:
        raise CharacterisationError(f"segment {name} is mapped {branch} but carries no forward charge while the pad {edge}")
    if figures.reverse_share > REVERSE_SHARE_LIMIT:
        raise CharacterisationError(f"segment {name} ({branch}) carries {100 * figures.reverse_share:.1f}% of its charge "
                                    f"against its direction, above the {100 * REVERSE_SHARE_LIMIT:.0f}% that the method allows")
