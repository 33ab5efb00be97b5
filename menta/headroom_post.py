# ---------------------------------------------------------------------------
# headroom_post.py      smallest VDS - VDSsat of the transconductor
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

PREFIX = "m.xgm."
SHORTED = 1e-6


def margins(text):
    """(device, |VDS| - |VDSsat| in V) from ngspice 'show m : vds vdsat'."""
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
                if name.startswith(PREFIX) and abs(d) > SHORTED:
                    found.append((name, abs(d) - abs(s)))
            names = None
    return found


def main():
    log = Path(sys.argv[1] if len(sys.argv) > 1 else
               Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    found = margins(log.read_text(errors="replace"))
    if not found:
        print("headroom_post: error: no transconductor device in the show output", file=sys.stderr)
        return 1
    name, margin = min(found, key=lambda item: item[1])
    print(f"vds_margin_devices = {len(found)}")
    print(f"vds_margin_min_mv = {margin * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
