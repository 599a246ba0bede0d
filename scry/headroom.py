"""nMOS headroom from an ngspice log"""

import argparse
import math
import re
import sys
from pathlib import Path


class HeadroomError(Exception):
    pass


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise HeadroomError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise HeadroomError(f"{where}: {word!r} is not a finite number")
    return value


def margins(text, model="lv_nmos"):
    """{device: vds - vdss} of every device whose model names `model`, from the tables of 'show n : vds vdss'."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0] != "device":
            continue

        # read one table of up to three devices
        devices = words[1:]
        table = {}
        for row in lines[index + 1:index + 8]:
            parts = row.split()
            if not parts or parts[0] in ("device",):
                break
            table[parts[0]] = parts[1:]
        models = table.get("model", [])
        if len(models) != len(devices):
            raise HeadroomError(f"line {index + 1}: the table of {' '.join(devices)} has no model row of the same width")
        for column, (device, name) in enumerate(zip(devices, models)):
            if model not in name:
                continue
            for key in ("vds", "vdss"):
                if len(table.get(key, [])) != len(devices):
                    raise HeadroomError(f"line {index + 1}: {device} has no {key}")
            where = f"line {index + 1}, {device}"
            found[device] = _number(table["vds"][column], where) - _number(table["vdss"][column], where)
    if not found:
        raise HeadroomError(f"the log holds no table of vds and vdss for a {model} device")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scry.headroom", description="Print the least vds - vdss of the nMOS devices in an ngspice log.")
    parser.add_argument("log", help="the log of a deck that ran 'show n : vds vdss'")
    args = parser.parse_args(argv)
    try:
        found = margins(Path(args.log).read_text(errors="replace"))
    except (HeadroomError, OSError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    for device, margin in sorted(found.items()):
        print(f"headroom: {device} vds - vdss {margin:.4f} V")
    device = min(found, key=found.get)
    print(f"headroom: least at {device}")
    print(f"vds_margin_min = {found[device]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
