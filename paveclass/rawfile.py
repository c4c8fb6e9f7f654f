from __future__ import annotations

import re
from pathlib import Path
from typing import Iterable, Mapping

import numpy as np

__all__ = ["RawError", "MissingVectorError", "RawData", "read_raw", "write_raw"]

# header keys that may appear and carry nothing needed here.
_INFO_KEYS = {"date", "command", "option", "options", "dimensions"}
_REQUIRED_KEYS = ("title", "plotname", "flags", "no. variables", "no. points")
_FLAG_WORDS = {"real", "complex", "padded", "unpadded"}
# a node voltage or branch current written by ngspice as v(name) or i(name).
_WRAPPED = re.compile(r"^[vi]\((.+)\)$")


class RawError(ValueError):
    """A raw file that is missing, unreadable or not what it should be."""


class MissingVectorError(RawError, KeyError):
    """A vector asked for by name is not in the plot."""

    def __str__(self) -> str:
        return str(self.args[0]) if self.args else ""


def plain_name(name: str) -> str:
    """Lower-case name without a v(...) or i(...) wrapper: "V(Out)" -> "out"."""
    low = name.lower()
    match = _WRAPPED.match(low)
    return match.group(1) if match else low


class RawData(dict):
    """Vectors of one plot, keyed by their names as written in the file.

    Lookups ignore case, and a name that is not found as written is also
    tried without a v(...) or i(...) wrapper, since ngspice writes a `let`
    vector of type voltage named `out` as `v(out)`.
    """

    def __init__(self, vectors: Mapping[str, np.ndarray], *, title: str = "",
                 plotname: str = "", flags: str = "", source: str = ""):
        super().__init__(vectors)
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.source = source

    def resolve(self, name: str) -> str | None:
        """Name as stored in the file for `name`, or None if there is none."""
        low = name.lower()
        exact = [key for key in self.keys() if key.lower() == low]
        if exact:
            return exact[0]
        loose = [key for key in self.keys() if plain_name(key) == plain_name(low)]
        if len(loose) > 1:
            raise RawError(f"{self.source}: vector name {name!r} is ambiguous: "
                           f"{', '.join(loose)}")
        return loose[0] if loose else None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self.resolve(name)
        if key is None:
            where = f"{self.source}: " if self.source else ""
            raise MissingVectorError(
                f"{where}no vector {name!r}; the file holds: {', '.join(self.keys())}")
        return super().__getitem__(key)

    def __contains__(self, name: object) -> bool:
        return isinstance(name, str) and self.resolve(name) is not None

    def get(self, name: str, default=None):
        return self[name] if name in self else default

    @property
    def scale(self) -> np.ndarray:
        """The first vector (time, frequency, ...)."""
        return super().__getitem__(next(iter(self.keys())))


def _split_header_line(line: str, where: str) -> tuple[str, str]:
    key, sep, value = line.partition(":")
    if not sep:
        raise RawError(f"{where}: not a header line: {line[:60]!r}")
    return key.strip().lower(), value.strip()


# strict, because a record cut short by a crashed run must never pass as a shorter one
def read_raw(path: str | Path) -> RawData:
    """Read the one plot of an ngspice raw file into a `RawData`."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file not found") from None
    except OSError as err:
        raise RawError(f"{path}: cannot read raw file: {err.strerror}") from None
    if not data:
        raise RawError(f"{path}: raw file is empty")

    fields: dict[str, str] = {}
    names: list[str] = []
    pos = 0
    line_no = 0
    mode = None

    def next_line() -> str:
        nonlocal pos, line_no
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before the data section "
                           f"(line {line_no + 1}): truncated or not a raw file")
        raw_line = data[pos:end]
        pos = end + 1
        line_no += 1
        try:
            return raw_line.decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawError(f"{path}: line {line_no} of the header is not text: "
                           f"not an ngspice raw file or garbled") from None

    first = next_line()
    if not first.startswith("Title:"):
        raise RawError(f"{path}: does not start with 'Title:': not an ngspice raw file")
    fields["title"] = first[len("Title:"):].strip()

    while mode is None:
        line = next_line()
        where = f"{path}: line {line_no}"
        key, value = _split_header_line(line, where)
        if key in ("binary", "values"):
            mode = key
        elif key == "variables":
            if names:
                raise RawError(f"{where}: repeated header line 'Variables:'")
            if "no. variables" not in fields:
                raise RawError(f"{where}: 'Variables:' before 'No. Variables:'")
            for index in range(int_field(fields, "no. variables", path)):
                var_line = next_line()
                parts = var_line.split()
                if len(parts) < 3 or parts[0] != str(index):
                    raise RawError(f"{path}: line {line_no}: expected variable {index} "
                                   f"as '<index> <name> <type>', got {var_line[:60]!r}")
                names.append(parts[1])
        elif key in _REQUIRED_KEYS:
            if key in fields:
                raise RawError(f"{where}: repeated header line {line[:40]!r}")
            fields[key] = value
        elif key not in _INFO_KEYS:
            raise RawError(f"{where}: unexpected header line {line[:60]!r}")

    for key in _REQUIRED_KEYS:
        if key not in fields:
            raise RawError(f"{path}: header line '{key.title()}:' is missing")
    n_vars = int_field(fields, "no. variables", path)
    n_points = int_field(fields, "no. points", path)
    if not names:
        raise RawError(f"{path}: header line 'Variables:' is missing")
    if n_vars < 1:
        raise RawError(f"{path}: 'No. Variables: {n_vars}' holds no vector")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise RawError(f"{path}: a variable name is repeated: {', '.join(names)}")

    flag_words = fields["flags"].lower().split()
    unknown = [word for word in flag_words if word not in _FLAG_WORDS]
    if unknown or ("real" in flag_words) == ("complex" in flag_words):
        raise RawError(f"{path}: 'Flags: {fields['flags']}' is neither real nor complex")
    is_complex = "complex" in flag_words

    if mode == "binary":
        table = _binary_values(data[pos:], n_vars, n_points, is_complex, path)
    else:
        table = _ascii_values(data[pos:], names, n_points, is_complex, path)

    vectors = {}
    for index, name in enumerate(names):
        column = np.ascontiguousarray(table[:, index])
        if is_complex and index == 0 and not np.any(column.imag):
            column = column.real.copy()
        vectors[name] = column
    scale = next(iter(vectors.values()))
    if not np.all(np.isfinite(scale)):
        raise RawError(f"{path}: scale vector {names[0]!r} has a non-finite value")
    return RawData(vectors, title=fields["title"], plotname=fields["plotname"],
                   flags=fields["flags"], source=str(path))


def int_field(fields: Mapping[str, str], key: str, path: Path) -> int:
    """Non-negative integer header field."""
    text = fields.get(key, "")
    if not re.fullmatch(r"\d+", text):
        raise RawError(f"{path}: '{key.title()}: {text}' is not a count")
    return int(text)


def _binary_values(payload: bytes, n_vars: int, n_points: int, is_complex: bool,
                   path: Path) -> np.ndarray:
    width = 16 if is_complex else 8
    expected = n_points * n_vars * width
    if len(payload) < expected:
        got = len(payload) // (n_vars * width)
        raise RawError(f"{path}: truncated: header promises {n_points} points, "
                       f"the data holds {len(payload)} of {expected} bytes "
                       f"({got} whole points)")
    if len(payload) > expected:
        raise RawError(f"{path}: {len(payload) - expected} bytes after the "
                       f"{n_points} points the header promises (a second plot "
                       f"or a wrong point count)")
    values = np.frombuffer(payload, dtype="<f8")
    if is_complex:
        pairs = values.reshape(n_points, n_vars, 2)
        return pairs[..., 0] + 1j * pairs[..., 1]
    return values.reshape(n_points, n_vars).copy()


def _ascii_values(payload: bytes, names: list[str], n_points: int, is_complex: bool,
                  path: Path) -> np.ndarray:
    try:
        tokens = payload.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawError(f"{path}: the Values: section is not text") from None
    n_vars = len(names)
    per_point = n_vars + 1
    expected = n_points * per_point
    if len(tokens) < expected:
        raise RawError(f"{path}: truncated: header promises {n_points} points, "
                       f"the Values: section holds {len(tokens) // per_point} "
                       f"whole points")
    if len(tokens) > expected:
        raise RawError(f"{path}: {len(tokens) - expected} values after the "
                       f"{n_points} points the header promises (a second plot "
                       f"or a wrong point count)")
    rows = np.array(tokens, dtype=object).reshape(n_points, per_point)
    for point, index in enumerate(rows[:, 0]):
        if index != str(point):
            raise RawError(f"{path}: point {point}: expected index {point}, "
                           f"got {index!r}")
    cells = rows[:, 1:]
    out = np.empty((n_points, n_vars), dtype=complex if is_complex else float)
    for point in range(n_points):
        for var in range(n_vars):
            out[point, var] = _parse_value(cells[point, var], is_complex,
                                            f"{path}: point {point}, {names[var]}")
    return out


def _parse_value(text: str, is_complex: bool, where: str):
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1) or not all(map(_is_number, parts)):
        kind = "a 're,im' pair" if is_complex else "a number"
        raise RawError(f"{where}: {text!r} is not {kind}")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])


_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?|[+-]?(nan|inf)", re.IGNORECASE)


def _is_number(text: str) -> bool:
    return _NUMBER.fullmatch(text) is not None


def write_raw(path: str | Path, vectors: Mapping[str, Iterable], *,
              title: str = "paveclass", plotname: str = "Transient Analysis",
              binary: bool = True, types: Mapping[str, str] | None = None) -> Path:
    """Write vectors (the scale vector first) as an ngspice raw file.

    The plot is complex if any vector is complex. Meant for test records.
    """
    path = Path(path)
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    if not columns:
        raise ValueError("no vectors to write")
    n_points = len(columns[0])
    if any(col.ndim != 1 or len(col) != n_points for col in columns):
        raise ValueError("all vectors must be 1-D and of the same length")
    is_complex = any(np.iscomplexobj(col) for col in columns)
    types = dict(types or {})
    default_type = {"time": "time", "frequency": "frequency"}

    lines = [f"Title: {title}", "Date: -", f"Plotname: {plotname}",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {n_points}", "Variables:"]
    for index, name in enumerate(names):
        kind = types.get(name, default_type.get(name, "voltage" if name.startswith("v(")
                                                else "notype"))
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:" if binary else "Values:")
    header = ("\n".join(lines) + "\n").encode("ascii")

    table = np.column_stack([col.astype(complex if is_complex else float)
                             for col in columns])
    if binary:
        if is_complex:
            table = np.stack([table.real, table.imag], axis=-1)
        body = table.astype("<f8").tobytes()
    else:
        out = []
        for point in range(n_points):
            cells = [(f"{v.real:.16e},{v.imag:.16e}" if is_complex else f"{v:.16e}")
                     for v in table[point]]
            out.append(f" {point}\t" + "\n\t".join(cells) + "\n\n")
        body = "".join(out).encode("ascii")
    path.write_bytes(header + body)
    return path
