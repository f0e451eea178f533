"""Reader of ngspice binary raw files."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import CharacterisationError


@dataclass
class Plot:
    title: str
    name: str
    variables: list
    data: dict = field(repr=False)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise CharacterisationError(f"the raw file's plot {self.name!r} has no vector {name!r}")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data

    @property
    def time(self):
        return self["time"]


def read(path, expect_points=None):
    blob = _blob(path)
    plots, offset = [], 0
    while offset < len(blob):
        plot, offset = _plot(blob, offset, path)
        plots.append(plot)
    if expect_points is not None and any(len(plot.variables) and len(plot.data[plot.variables[0]]) < expect_points for plot in plots):
        raise CharacterisationError(f"the raw file {path} has fewer than {expect_points} points")
    return plots


def check(path):
    """Walks every plot's header and size without reading the values."""
    blob = _blob(path)
    offset = 0
    while offset < len(blob):
        offset = _header(blob, offset, path)["end"]


def _blob(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no raw file {path}")
    blob = path.read_bytes()
    if not blob:
        raise CharacterisationError(f"the raw file {path} is empty")
    return blob


def _header(blob, offset, path):
    mark = blob.find(b"Binary:\n", offset)
    if mark < 0:
        raise CharacterisationError(f"the raw file {path} has no binary section after byte {offset}")
    header = blob[offset:mark].decode("ascii", errors="replace").splitlines()
    fields, names, reading = {}, [], False
    for line in header:
        if reading and line.startswith(("\t", " ")):
            words = line.split()
            names.append(words[1].lower())
            continue
        reading = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True

    # Sizes
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise CharacterisationError(f"the raw file {path} has a garbled header") from None
    if len(names) != count:
        raise CharacterisationError(f"the raw file {path} lists {len(names)} of {count} variables")
    width = 2 if "complex" in fields.get("flags", "") else 1
    start = mark + len(b"Binary:\n")
    size = points * count * width * 8
    if start + size > len(blob):
        raise CharacterisationError(f"the raw file {path} is short: {points} points of {count} variables promised")
    return {"fields": fields, "names": names, "count": count, "points": points, "width": width, "start": start,
            "end": start + size}


def _plot(blob, offset, path):
    header = _header(blob, offset, path)
    count, points, width, start = header["count"], header["points"], header["width"], header["start"]
    values = np.frombuffer(blob, dtype="<f8", count=points * count * width, offset=start).reshape(points, count * width)
    if width == 2:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    data = {name: values[:, index].copy() for index, name in enumerate(header["names"])}
    fields = header["fields"]
    return Plot(fields.get("title", ""), fields.get("plotname", ""), header["names"], data), header["end"]
