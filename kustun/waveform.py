# ----------------------------------------------------------------------------
# waveform.py
# Reader for ngspice wrdata text records
# ----------------------------------------------------------------------------
"""Read ngspice ``wrdata`` output into numpy arrays.

ngspice writes one scale column before every vector (``time v(tp) time v(tn)``)
unless ``wr_singlescale`` is set, and a complex vector as a real and an
imaginary column.  With ``set wr_vecnames`` the first line holds the names,
which makes every layout unambiguous.  A file without names is read as
scale-value pairs, or as one scale followed by real vectors when
``single_scale`` is true.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError


@dataclass(frozen=True)
class Record:
    """One wrdata file: a shared scale and its named vectors."""

    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict

    @property
    def time(self):
        return self.scale

    @property
    def names(self):
        return list(self.vectors)

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasurementError(
                f"{self.path}: no vector {name!r} (has {', '.join(self.vectors)})"
            ) from None

    def difference(self, plus, minus):
        """Difference of two vectors, e.g. difference("v(tp)", "v(tn)")."""
        return self[plus] - self[minus]


# ---- Parsing ----------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _read_rows(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: record not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: record unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise MeasurementError(f"{path}: record is empty")

    header = None
    if not all(_is_number(token) for token in lines[0][1]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: record has a header and no data")

    width = len(header) if header else len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(tokens)} fields where {width} were expected"
            )
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            bad = next(token for token in tokens if not _is_number(token))
            raise MeasurementError(f"{path}:{number}: non-numeric field {bad!r}") from None

    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise MeasurementError(f"{path}:{lines[row][0]}: NaN or infinite value")
    return header, data


def _groups_from_header(header):
    # Each group is a scale column followed by its vector columns. A name that
    # repeats at once is the imaginary part of a complex vector.
    scale_name = header[0]
    groups = []
    for index, name in enumerate(header):
        if name == scale_name:
            groups.append((index, []))
            continue
        members = groups[-1][1]
        if members and members[-1][0] == name and len(members[-1][1]) == 1:
            members[-1][1].append(index)
        else:
            members.append((name, [index]))
    return scale_name, groups


def _groups_without_header(width, single_scale):
    if single_scale:
        return [(0, [(f"v{index}", [index]) for index in range(1, width)])]
    if width % 2:
        raise MeasurementError(
            f"{width} columns cannot be scale-value pairs; write the record with wr_vecnames"
        )
    return [(index, [(f"v{index // 2 + 1}", [index + 1])]) for index in range(0, width, 2)]


# ---- Public reader ----------------------------------------------------------

def read_wrdata(path, names=None, single_scale=False):
    """Read a wrdata file into a Record.

    names renames the vectors in file order.  The scale must never decrease.
    Raises MeasurementError on a missing, empty or garbled file (a non-numeric
    field, a ragged or truncated row, NaN, scale columns that disagree, or a
    decreasing scale).
    """
    path = Path(path)
    header, data = _read_rows(path)
    if header:
        scale_name, groups = _groups_from_header(header)
    else:
        scale_name, groups = "time", _groups_without_header(data.shape[1], single_scale)

    scale = data[:, groups[0][0]]
    vectors = {}
    for scale_column, members in groups:
        if not np.array_equal(data[:, scale_column], scale):
            raise MeasurementError(f"{path}: scale column {scale_column + 1} differs from the first")
        for name, columns in members:
            if name in vectors:
                raise MeasurementError(f"{path}: vector {name!r} appears twice")
            if len(columns) == 2:
                vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
            else:
                vectors[name] = data[:, columns[0]]
    if not vectors:
        raise MeasurementError(f"{path}: record holds a scale and no vector")

    steps = np.diff(scale)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 2
        raise MeasurementError(f"{path}: {scale_name} decreases at data row {row}")

    if names is not None:
        names = list(names)
        if len(names) != len(vectors):
            raise MeasurementError(f"{path}: {len(names)} names for {len(vectors)} vectors")
        vectors = dict(zip(names, vectors.values()))
    return Record(path, scale_name, scale, vectors)
