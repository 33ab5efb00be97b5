# ---------------------------------------------------------------------------
# headroom_post.py      smallest VDS - VDSsat of one block
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

SHORTED = 1e-6


def margins(text, prefix="m.xgm.", skip=()):
    """(device, |VDS| - |VDSsat| in V) from ngspice 'show m : vds vdsat'.

    Devices whose shown name starts with prefix are read, less those that
    start with an entry of skip. A log with several show blocks of one
    device, such as two operating points, gives one entry for each.
    """
    found = []
    names = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            names = fields[1:]
            vds = None
        elif fields[0] == "vds" and names is not None:
            vds = [float(v) for v in fields[1:]]
        elif fields[0] == "vdsat" and names is not None and vds is not None:
            vdsat = [float(v) for v in fields[1:]]
            if not (len(names) == len(vds) == len(vdsat)):
                raise ValueError("show block with unequal columns")
            for name, d, s in zip(names, vds, vdsat):
                if not name.startswith(prefix) or name.startswith(tuple(skip)):
                    continue
                if abs(d) > SHORTED:
                    found.append((name, abs(d) - abs(s)))
            names = None
    return found


def shown_names(text):
    """Every device name in the show blocks of a log."""
    names = set()
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "device":
            names.update(fields[1:])
    return names


def main():
    parser = argparse.ArgumentParser(description="smallest VDS - VDSsat of one block")
    parser.add_argument("log", nargs="?", help="ngspice log, run.log of the bench by default")
    parser.add_argument("--prefix", default="m.xgm.", help="shown name of the block's devices")
    parser.add_argument("--skip", nargs="*", default=[], help="shown names of devices left out")
    args = parser.parse_args()

    for entry in args.skip:
        if not entry.startswith(args.prefix):
            print(f"headroom_post: error: {entry} is outside {args.prefix}", file=sys.stderr)
            return 1

    log = Path(args.log) if args.log else Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    text = log.read_text(errors="replace")
    shown = shown_names(text)

    # ngspice cuts shown names to 21 characters, so a longer entry never matches
    for entry in args.skip:
        if not any(name.startswith(entry) for name in shown):
            print(f"headroom_post: error: no shown device matches {entry}", file=sys.stderr)
            return 1

    found = margins(text, args.prefix, args.skip)
    if not found:
        print(f"headroom_post: error: no device under {args.prefix} in the show output",
              file=sys.stderr)
        return 1

    name, margin = min(found, key=lambda item: item[1])
    print(f"vds_margin_devices = {len({item[0] for item in found})}")
    print(f"vds_margin_min_mv = {margin * 1e3:.4f}")
    print(f"smallest margin on {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
