"""Print the codes of each levels record under a folder."""

import sys
from pathlib import Path

from .measure import endpoint_fit_error
from .records import RecordError, read_record


def main(argv):
    if len(argv) != 1:
        print("usage: python -m seicycle.show_codes FOLDER", file=sys.stderr)
        return 2
    paths = sorted(Path(argv[0]).rglob("levels.txt"))
    if not paths:
        print(f"error: no levels.txt under {argv[0]}", file=sys.stderr)
        return 1
    for path in paths:
        try:
            record = read_record(path, ["vin", "code"], integer_column="code", code_range=(0, 1023))
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{path.parent}")
        print("  level  vin (mV)  code")
        for index, (vin, code) in enumerate(zip(record["vin"], record["code"])):
            print(f"  {index:5d}  {1000 * vin:8.2f}  {code:4d}")
        print(f"  fit error {endpoint_fit_error(record['code']):.2f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
