"""Record cases for the tests."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# output codes, one per 5 ns clock period
CODES = [0, 1, 2, 31, 32, 62, 63, 42, 21]
PERIOD = 5e-9
EDGE_DELAY = 1e-9
EDGE_TIME = 50e-12
HIGH = 1.2
BIT_NAMES = [f"v(d{bit})" for bit in range(6)]


def format_table(names, rows):
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def code_rows():
    """Rows of time and bit voltages, with the MSB column first."""
    rows = []
    previous = CODES[0]
    for index, code in enumerate(CODES):
        start = index * PERIOD
        edge = start + EDGE_DELAY
        for time, level_code in (
            (start, previous),
            (edge, previous),
            (edge + EDGE_TIME, code),
            (start + 0.6 * PERIOD, code),
        ):
            bits = [HIGH * ((level_code >> bit) & 1) for bit in reversed(range(6))]
            rows.append([time] + bits)
        previous = code
    rows.append([len(CODES) * PERIOD] + rows[-1][1:])
    return rows


def write_cases(folder=HERE):
    folder = Path(folder)
    names = ["time"] + list(reversed(BIT_NAMES))
    good = format_table(names, code_rows())
    lines = good.splitlines(keepends=True)

    # write the good record and its faults
    cases = {
        "codes.txt": good,
        "truncated.txt": "".join(lines[:-1]) + lines[-1][:40] + "\n",
        "cut_number.txt": "".join(lines[:-1]) + lines[-1][:-4] + "\n",
        "garbled.txt": "".join(lines[:6]) + lines[6].replace("e-", "x-", 1) + "".join(lines[7:]),
        "ragged.txt": "".join(lines[:4]) + lines[4].rstrip("\n") + " 1.0\n" + "".join(lines[5:]),
        "not_finite.txt": "".join(lines[:9]) + lines[9].replace(" 0.00000000e+00", " nan", 1)
        + "".join(lines[10:]),
        "blank_inside.txt": "".join(lines[:12]) + "\n" + "".join(lines[12:]),
        "no_names.txt": "".join(lines[1:]),
        "header_only.txt": lines[0],
        "empty.txt": "",
        "short_record.txt": "".join(lines[:-8]),
    }
    for name, text in cases.items():
        path = folder / name
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
    return folder


if __name__ == "__main__":
    print(f"wrote cases in {write_cases(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)}")
