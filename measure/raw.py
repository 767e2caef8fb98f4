from dataclasses import dataclass
from pathlib import Path

import numpy

from .errors import MeasurementError

REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")


class RawFileError(MeasurementError):
    pass


@dataclass
class Plot:
    path: Path
    title: str
    plotname: str
    names: list
    data: numpy.ndarray

    def vector(self, name):
        wanted = name.lower()
        matches = [index for index, found in enumerate(self.names) if found.lower() == wanted]
        if not matches:
            wrapped = (f"v({wanted})", f"i({wanted})")
            matches = [index for index, found in enumerate(self.names) if found.lower() in wrapped]
        if not matches:
            raise RawFileError(f"{self.path}: no vector '{name}' (holds {', '.join(self.names)})")
        if len(matches) > 1:
            raise RawFileError(f"{self.path}: several vectors match '{name}'")

        values = self.data[:, matches[0]]
        if not numpy.all(numpy.isfinite(values)):
            raise RawFileError(f"{self.path}: vector '{name}' holds non-finite values")
        return values.copy()

    def __getitem__(self, name):
        return self.vector(name)


def read_plots(path):
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not content:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
        while position < len(content) and content[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


def read_raw(path):
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: holds {len(plots)} plots, expected one")
    return plots[0]


def _read_plot(path, content, position):
    header = {}
    names = []
    variable_count = None
    if not content.startswith(b"Title:", position):
        raise RawFileError(f"{path}: garbled header, first line is not Title:")

    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends without a Binary: or Values: line")
        line = content[position:end].decode("latin-1").rstrip()
        position = end + 1

        if line in ("Binary:", "Values:"):
            break
        if variable_count is not None and len(names) < variable_count:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise RawFileError(f"{path}: garbled variable line '{line}'")
            names.append(fields[1])
            continue
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header line '{line}'")

        key, value = line.split(":", 1)
        key = key.strip().lower()
        header[key] = value.strip()
        if key == "variables":
            missing = [name for name in REQUIRED_KEYS if name not in header]
            if missing:
                raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
            variable_count = _count(path, header, "no. variables")

    if variable_count is None:
        raise RawFileError(f"{path}: header has no Variables: list")
    if len(names) != variable_count:
        raise RawFileError(f"{path}: lists {len(names)} of {variable_count} variables")
    if "complex" in header["flags"].lower().split():
        raise RawFileError(f"{path}: complex vectors are not supported")
    if "real" not in header["flags"].lower().split():
        raise RawFileError(f"{path}: unknown flags '{header['flags']}'")
    point_count = _count(path, header, "no. points")

    if line == "Binary:":
        size = point_count * variable_count * 8
        chunk = content[position:position + size]
        if len(chunk) < size:
            held = len(chunk) // (variable_count * 8)
            raise RawFileError(f"{path}: cut short, holds {held} of {point_count} points")
        data = numpy.frombuffer(chunk, dtype="<f8").reshape(point_count, variable_count)
        position += size
    else:
        data, position = _read_values(path, content, position, point_count, variable_count)

    plot = Plot(path, header["title"], header["plotname"], names, data)
    return plot, position


def _count(path, header, key):
    try:
        count = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: garbled '{key}' value '{header[key]}'") from None
    if count < 1:
        raise RawFileError(f"{path}: '{key}' is {count}")
    return count


def _read_values(path, content, position, point_count, variable_count):
    # the values end at the next plot's Title: line or at the end of the file
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    section = content[position:end]
    if not section.endswith(b"\n"):
        raise RawFileError(f"{path}: cut short inside the last value")
    tokens = section.split()

    width = variable_count + 1
    held = len(tokens) // width
    if held < point_count:
        raise RawFileError(f"{path}: cut short, holds {held} of {point_count} points")
    if len(tokens) != point_count * width:
        raise RawFileError(f"{path}: {len(tokens)} values where {point_count * width} are expected")

    table = numpy.array(tokens, dtype=object).reshape(point_count, width)
    indices = [token.decode("latin-1") for token in table[:, 0]]
    if indices != [str(index) for index in range(point_count)]:
        raise RawFileError(f"{path}: point numbers out of sequence")
    try:
        data = numpy.array([[float(token) for token in row] for row in table[:, 1:]])
    except ValueError:
        raise RawFileError(f"{path}: garbled value in Values: section") from None
    return data, end
