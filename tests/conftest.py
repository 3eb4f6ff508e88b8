import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

DEFAULTS = {
    "biquad_ac": {
        "fc": 1000,
        "q": 2.6,
        "gain": 1,
        "fclp": 300,
        "fpole": 1e12,
        "density": 50,
        "filetype": "binary",
        "fstart": 30,
        "fstop": 30e3,
        "traces": "v(bp) v(lp) v(vin)",
    },
    "rlc_ac": {"l": 0.1, "c": 253.3e-9, "r": 241.6},
    "harmonics_tran": {
        "f0": 1000,
        "h2": 0.03,
        "h3": 0.02,
        "cycles": 10,
        "tstop": 13e-3,
        "maxstep": 5e-6,
    },
    "tones_tran": {
        "f0": 1000,
        "vlow": 0.01,
        "vmid": 0.01,
        "vhigh": 0.01,
        "blow": 0.001,
        "bmid": 0.01,
        "bhigh": 0.001,
        "cycles": 8,
        "tstop": 10e-3,
        "maxstep": 2e-6,
        "code": 27,
        "loaded": 27,
        "sag": 0,
        "held": 32,
        "switch": 1e-3,
        "held_at": 0.999e-3,
        "rng": 0,
        "q": 0,
        "rngend": 0,
        "qend": 0,
    },
    "rc_noise": {"r": 100e3, "c": 1.5915494309189535e-9, "fstart": 10, "fstop": 100e3},
    "dr_ladder": {
        "r": 100e3,
        "c": 1.5915494309189535e-9,
        "f0": 1000,
        "level2pct": 130,
        "levels": "25 35 50 71 100 141 200 283 400",
        "rppd": 1.0,
        "gain": 1.0,
        "corner": 150,
    },
    "two_plots": {"filetype": "binary"},
    "headroom_op": {
        "first_d1": 0.9,
        "second_d1": 0.9,
        "code": 33,
        "first_gain": 50,
        "second_gain": 50,
        "first_vdss": 0.1,
        "second_vdss": 0.1,
        "failures": 0,
    },
}


def run_deck(name: str, folder: Path, **params) -> Path:
    """Run a deck of tests/cases in folder, its @NAME@ fields filled in."""
    values = DEFAULTS[name] | params
    text = (CASES / f"{name}.sp").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@\w+@", text)
    assert not left, f"{name}.sp: no value for {left}"

    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, f"ngspice failed on {name}.sp:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    return folder


def run_post(kind: str, folder: Path | None) -> subprocess.CompletedProcess:
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", "measure.post", kind],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(stdout: str) -> dict[str, float]:
    values = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(number)
    return values


@pytest.fixture
def spice(tmp_path):
    def run(name: str, **params) -> Path:
        return run_deck(name, tmp_path, **params)

    return run
