"""ngspice raw-file reader"""

import pathlib

import numpy

HEADER_KEYS = {
    "title", "date", "command", "plotname", "flags", "no. variables",
    "no. points", "dimensions", "option", "options",
}


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, complex_data, variables, types, data):
        self.title = title
        self.name = name
        self.complex = complex_data
        self.variables = variables
        self.types = types
        self.points = data.shape[1]
        self._data = data

    def vector(self, name):
        """Vector by name, case-insensitive, "out" and "v(out)" alike."""
        key = name.strip().lower()
        candidates = [key]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        elif "(" not in key:
            candidates.append(f"v({key})")

        for candidate in candidates:
            if candidate in self.variables:
                index = self.variables.index(candidate)
                values = self._data[index].copy()

                # Return the AC frequency scale real, because ngspice stores it
                # as complex with a zero imaginary part.
                if self.complex and index == 0 and self.types[0] == "frequency":
                    values = values.real
                return values

        raise RawError(f"no vector {name!r} in plot {self.name!r} "
                       f"(has {', '.join(self.variables)})")


class Raw:
    def __init__(self, path, plots):
        self.path = path
        self.plots = plots

    @property
    def name(self):
        return self.plots[-1].name

    @property
    def variables(self):
        return self.plots[-1].variables

    def vector(self, name):
        return self.plots[-1].vector(name)

    def plot(self, name_substring):
        """The one plot whose name contains name_substring."""
        wanted = name_substring.lower()
        matches = [plot for plot in self.plots if wanted in plot.name.lower()]
        if len(matches) != 1:
            names = ", ".join(plot.name for plot in self.plots)
            raise RawError(f"{len(matches)} plots match {name_substring!r} in "
                           f"{self.path} (has {names})")
        return matches[0]


class _Cursor:
    def __init__(self, data, path):
        self.data = data
        self.position = 0
        self.path = path

    def at_end(self):
        return self.position >= len(self.data)

    def line(self):
        if self.at_end():
            raise RawError(f"{self.path}: file ends inside a plot (truncated)")
        end = self.data.find(b"\n", self.position)
        if end < 0:
            end = len(self.data)
        text = self.data[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return text

    def fail(self, message):
        raise RawError(f"{self.path}: {message}")


def read(path):
    """Read every plot of an ngspice raw file, binary or ASCII."""
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error}") from error

    cursor = _Cursor(data, path)
    plots = []
    while True:
        # Skip blank lines between plots
        while not cursor.at_end() and data[cursor.position:cursor.position + 1] in (b"\n", b"\r"):
            cursor.position += 1
        if cursor.at_end():
            break
        plots.append(_read_plot(cursor))

    if not plots:
        raise RawError(f"{path}: no plot in file")
    return Raw(path, plots)


def _read_plot(cursor):
    # Read header lines
    header = {}
    variables = []
    types = []
    while True:
        line = cursor.line()
        if line.strip() == "":
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            cursor.fail(f"unparsed header line {line!r}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _header_int(header, "no. variables", cursor)
            first = value.strip()
            for index in range(count):
                entry = first if (index == 0 and first) else cursor.line()
                fields = entry.split()
                if len(fields) < 3 or fields[0] != str(index):
                    cursor.fail(f"bad variable line {entry!r}")
                variables.append(fields[1].lower())
                types.append(fields[2].lower())
            continue
        if key not in HEADER_KEYS:
            cursor.fail(f"unparsed header line {line!r}")
        header[key] = value.strip()

    # Check the header
    for needed in ("plotname", "flags", "no. variables", "no. points"):
        if needed not in header:
            cursor.fail(f"header has no '{needed}' line")
    count = _header_int(header, "no. variables", cursor)
    points = _header_int(header, "no. points", cursor)
    if count < 1 or len(variables) != count:
        cursor.fail(f"header lists {len(variables)} variables, expected {count}")
    if points < 1:
        cursor.fail(f"plot {header['plotname']!r} holds no points")
    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        cursor.fail("unpadded plots are not supported")
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        cursor.fail(f"flags {header['flags']!r} name neither real nor complex")

    if key == "binary":
        values = _binary_values(cursor, count, points, complex_data)
    else:
        values = _ascii_values(cursor, count, points, complex_data)

    return Plot(header.get("title", ""), header["plotname"], complex_data,
                variables, types, values)


def _header_int(header, key, cursor):
    if key not in header:
        cursor.fail(f"header has no '{key}' line before its variables")
    try:
        return int(header[key])
    except ValueError:
        cursor.fail(f"bad '{key}' value {header[key]!r}")


def _binary_values(cursor, count, points, complex_data):
    width = 2 if complex_data else 1
    size = 8 * count * points * width
    if cursor.position + size > len(cursor.data):
        cursor.fail(f"binary data holds {len(cursor.data) - cursor.position} bytes, "
                    f"{size} expected for {points} points (truncated)")
    flat = numpy.frombuffer(cursor.data, dtype="<f8", count=count * points * width,
                            offset=cursor.position)
    cursor.position += size

    # Check the next plot starts cleanly
    rest = cursor.data[cursor.position:cursor.position + 64].lstrip(b"\r\n")
    if rest and not rest.startswith(b"Title:"):
        cursor.fail("data after the last point is not a plot header "
                    "(point count does not match the data)")

    if complex_data:
        pairs = flat.reshape(points, count, 2)
        return (pairs[:, :, 0] + 1j * pairs[:, :, 1]).T.copy()
    return flat.reshape(points, count).T.copy()


def _ascii_values(cursor, count, points, complex_data):
    values = numpy.zeros((count, points), dtype=complex if complex_data else float)
    for point in range(points):
        for index in range(count):
            line = cursor.line()
            while line.strip() == "":
                line = cursor.line()
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    cursor.fail(f"unparsed line {line!r} where point {point} starts")
                text = fields[1]
            else:
                if len(fields) != 1 or not line[:1].isspace():
                    cursor.fail(f"unparsed line {line!r} in point {point}")
                text = fields[0]
            values[index, point] = _ascii_number(text, complex_data, cursor, line)
    return values


def _ascii_number(text, complex_data, cursor, line):
    try:
        if complex_data:
            real, comma, imaginary = text.partition(",")
            if not comma:
                raise ValueError(text)
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        cursor.fail(f"unparsed value in line {line!r}")
