# ---------------------------------------------------------------------------
# model_inputs.py      ideal loop parameters, EMF rows and a stand-in signoff
# ---------------------------------------------------------------------------

import math

import numpy as np

from menta.reading import HARMONICS

GM   = 0.4e-3
CINT = 20e-12


def ideal_parameters(**changes):
    """Block parameters that make the model an ideal loop."""
    parameters = {
        "gm1": GM, "gm3": GM, "gm5": GM, "lag1": 0.0, "lag3": 0.0, "lag5": 0.0,
        "rout": 1e30, "cint": CINT, "cr": 0.0, "cnode": 0.0, "comparator_offset": 0.0,
        "kick_zero": 0.0, "kick_one": 0.0, "inject": 0.0, "noise_density": 0.0, "gm_offset": 0.0,
    }
    parameters.update(changes)
    return parameters


def sinusoid(phase_deg, amplitude=80e-6, dc=0.0):
    """One window row of A sin(theta - phase) + dc."""
    row = np.zeros(2 + 2 * HARMONICS)
    row[0] = dc
    row[2] = -amplitude * math.sin(math.radians(phase_deg))
    row[3] = amplitude * math.cos(math.radians(phase_deg))
    return row


def fake_signoff(tmp_path, monkeypatch, text, logs=()):
    """A sign-off command that writes one model log with the given text, and other logs beside it."""
    script = tmp_path / "signoff"
    lines = ["#!/bin/sh",
             "while [ \"$1\" != \"--out\" ]; do shift; done",
             "mkdir -p \"$2/spec/model/c\"",
             f"cat > \"$2/spec/model/c/command.log\" <<'END'\n{text}END"]
    for name, body in dict(logs).items():
        lines.append(f"cat > \"$2/spec/model/c/{name}\" <<'END'\n{body}END")
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(script))
