# generates the raw test inputs into build/tests/cases (or the folder given); pytest runs it first.
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
GENERATED = HERE.parents[1] / "build" / "tests" / "cases"
sys.path.insert(0, str(HERE.parents[1]))

from paveclass.rawfile import write_raw  # noqa: E402

CARRIER = 2.44e9
# peak output volts and mean powers in W of main_small*.raw.
MAIN_SMALL = {"amplitude": 0.8, "p_drain": 15e-3, "p_driver": 4e-3, "p_bias": 1e-3,
              "p_lo": 0.5e-3}
MAIN_SMALL_OPTIONS = ["--start", "0.5e-9", "--periods", "8"]


def main_small_vectors() -> dict:
    """A 4.2 ns record with non-uniform steps, about 24 points per period."""
    rng = np.random.default_rng(7)
    period = 1 / CARRIER
    steps = rng.uniform(0.5, 1.5, size=400) * period / 24
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 4.2e-9], 4.2e-9)
    phase = 2 * np.pi * CARRIER * time
    return {
        "time": time,
        "v(out)": MAIN_SMALL["amplitude"] * np.sin(phase + 0.3),
        "p_drain": MAIN_SMALL["p_drain"] * (1 + np.cos(phase)),
        "p_driver": np.full_like(time, MAIN_SMALL["p_driver"]),
        "p_bias": np.full_like(time, MAIN_SMALL["p_bias"]),
        "p_lo": MAIN_SMALL["p_lo"] * (1 - np.sin(phase)),
    }


def run_ngspice(out: Path) -> None:
    if shutil.which("ngspice") is None:
        sys.exit("make_cases.py: ngspice is not on PATH; it writes the ngspice_*.raw cases")
    for deck in ("ngspice_tran.sp", "ngspice_ac.sp"):
        shutil.copy(HERE / deck, out / deck)
        subprocess.run(["ngspice", "-b", deck], cwd=out, check=True,
                       stdout=subprocess.DEVNULL)
    # the run's time stamp is blanked: it is not part of the format under test.
    for raw in out.glob("ngspice_*.raw"):
        content = raw.read_bytes()
        start = content.index(b"\nDate: ") + len(b"\nDate: ")
        end = content.index(b"\n", start)
        raw.write_bytes(content[:start] + b"-" + content[end:])


def damaged(binary: bytes, ascii_text: bytes) -> dict[str, bytes]:
    """Damaged copies of the two main_small records, by file name."""
    data_at = binary.index(b"Binary:\n") + len(b"Binary:\n")
    values_at = ascii_text.index(b"Values:\n") + len(b"Values:\n")
    variables_at = binary.index(b"Variables:\n") + len(b"Variables:\n")
    points_line = binary[binary.index(b"No. Points:"):].split(b"\n")[0]

    lines = ascii_text.split(b"\n")
    row = next(i for i, line in enumerate(lines) if line.startswith(b" 100\t"))
    garbled_values = list(lines)
    garbled_values[row + 1] = b"\t7.5x1e-01"

    flooded = bytearray(binary)
    middle = data_at + (len(binary) - data_at) // 2
    flooded[middle:middle + 64] = b"\xff" * 64

    return {
        "truncated_binary.raw": binary[:data_at + (len(binary) - data_at) * 3 // 5 + 3],
        "truncated_ascii.raw": ascii_text[:values_at + (len(ascii_text) - values_at) // 2],
        "truncated_header.raw": binary[:variables_at + 20],
        "garbled_header.raw": binary.replace(points_line, points_line[:-1] + b"O", 1),
        "garbled_values.raw": b"\n".join(garbled_values),
        "garbled_bytes.raw": bytes(flooded),
        "extra_data.raw": binary + b"\0" * 48,
        "not_raw.raw": b"Circuit: main\n\nDoing analysis at TEMP = 27.000000\n"
                       b"Error: no such vector out\n",
    }


def main(out: Path = GENERATED) -> None:
    out.mkdir(parents=True, exist_ok=True)
    run_ngspice(out)
    vectors = main_small_vectors()
    write_raw(out / "main_small.raw", vectors, title="main_small case")
    write_raw(out / "main_small_ascii.raw", vectors, title="main_small case", binary=False)
    with_nan = dict(vectors)
    with_nan["v(out)"] = vectors["v(out)"].copy()
    with_nan["v(out)"][120] = np.nan
    write_raw(out / "nan_values.raw", with_nan, title="main_small case", binary=False)
    for name, content in damaged((out / "main_small.raw").read_bytes(),
                                 (out / "main_small_ascii.raw").read_bytes()).items():
        (out / name).write_bytes(content)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else GENERATED)
