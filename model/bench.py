import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.bank import bank_centres, bank_error_pct, error_pct, placement, read_centres  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.fit import fit_bandpass, response_peak  # noqa: E402
from measure.post import measure_ac, print_figures, read_settings  # noqa: E402
from measure.raw import read_traces  # noqa: E402
from model.params import CODES, FIRST_RUNNING_CODE, write_params  # noqa: E402

# node capacitances in each range, rng = 0 and rng = 1; the 4 kHz range keeps two of the twelve units
CAPACITANCE_RANGES = {0: (6e-12, 30e-12), 1: (1e-12, 8e-12)}
RANGE_NAMES = {0: "1 kHz", 1: "4 kHz"}
SUFFIXES = {0: "", 1: "_4k"}
GM_RANGE = (1e-11, 1e-6)

# a failed operating point falls back to a transient one that can leave the reference off; below
# FIRST_RUNNING_CODE, far under every bank code, that code is left unmeasured, and anywhere else it
# stops the bench
IREF_RANGE = (10e-9, 40e-9)
MAX_GM_PHASE = 0.2
SOURCES = ["model/guavox_model.sv", "model/centre_meter.sv", "model/centres_tb.sv"]
# files that the simulations and the model write into the run folder
OUTPUTS = ["channel.txt", "channel_4k.txt", "wide.txt", "ac.raw", "ac_4k.raw", "ac_wide.raw", "gm.txt", "tuning.txt",
           "model.params", "centres.txt", "centres_4k.txt", "centres.vvp", "reach.txt"]
# codes at which the channel's own centre is measured, for the tuning curve
TUNING_CODES = [1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 63]
# bank centres 100 * 80^(k/15) Hz for k = 7 to 14, placed over both ranges
REACH_LOW_HZ = 700.0
REACH_HIGH_HZ = 6500.0
REACH_CENTRES = 8
SPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!|no such vector|unknown subckt|"
    r"could not find|unable to open|undefined parameter",
    re.IGNORECASE,
)

# the channel in the ac bench's fixture, with probes for the node capacitances and the gyrator's gm
# each probe couples a source to its node, or ties a node to ground, through a capacitor that
# idles at 1e-18 F and is raised to 1 uF only for its own measurement
PROBES = """vsig sig cmdiv dc 0 ac 1

vprobebp probebp 0 dc 0 ac 0
cprobebp probebp bp 1e-18
vprobex probex 0 dc 0 ac 0
cprobex probex xdut.xbp.x 1e-18
vprobelp probelp 0 dc 0 ac 0
cprobelp probelp lp 1e-18
ctiex xdut.xbp.x 0 1e-18
ctiebp bp 0 1e-18"""

CHANNEL_DECK = """channel: trimmed response, node capacitances and gyrator gm in place at the corner
.include {header}
.include {netlist}
{fixture}
{probes}

.control
set num_threads=1
{trim}
{centre}
echo "code = $code" > channel.txt

* phase zero again on a fine sweep, since the trim's own sweep has 40 points a decade
let sweep_low = 0.96 * $centre
let sweep_high = 1.04 * $centre
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
ac lin 161 $sweep_low $sweep_high
let phase = ph(v(bp)/v(vin))
let zero_fine = -1
meas ac zero_fine when phase=0
if zero_fine < 0
  echo "Error: no phase crossing of the bandpass between $sweep_low and $sweep_high hz"
end
set centre = "$&zero_fine"
echo "centre_zero_hz = $centre" >> channel.txt

ac dec 100 100 10k
write ac.raw v(bp) v(lp) v(vin)

set probe_hz = $centre
{capacitances}

* g2 and g3 at every code, each near its own centre, the trimmed centre scaled by the code
* g2: bp driven, x held, the current into the x probe; g3: x driven, bp held, the current into the bp probe
* codes run down from 63 one at a time, because a jump from the trimmed code to code 1 left g2 and g3
* without gm in the operating point at slow
alter @vsig[acmag] = 0
alter cprobebp = 1e-6
alter cprobex = 1e-6
let hz_per_code = $centre / $code
set hz_per_code = "$&hz_per_code"
echo "hz_per_code = $hz_per_code" > gm.txt
set probe_code = 63
while $probe_code ge 1
  set apply = $probe_code
{setcode}
  let frequency = $hz_per_code * $probe_code
  set frequency = "$&frequency"
  alter @vprobex[acmag] = 0
  alter @vprobebp[acmag] = 1
  ac lin 1 $frequency $frequency
  let g2 = -i(vprobex) / v(bp)
  let g2_real = real(g2)
  let g2_imag = imag(g2)
  echo "g2_real_$probe_code = $&g2_real" >> gm.txt
  echo "g2_imag_$probe_code = $&g2_imag" >> gm.txt
  alter @vprobebp[acmag] = 0
  alter @vprobex[acmag] = 1
  ac lin 1 $frequency $frequency
  let g3 = i(vprobebp) / v(xdut.xbp.x)
  let g3_real = real(g3)
  let g3_imag = imag(g3)
  echo "g3_real_$probe_code = $&g3_real" >> gm.txt
  echo "g3_imag_$probe_code = $&g3_imag" >> gm.txt
  let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
  echo "iref_$probe_code = $&iref" >> gm.txt
  let next_code = $probe_code - 1
  set probe_code = "$&next_code"
  destroy all
end

* transistors' phase-zero centre at a spread of codes, upwards from code 1
alter cprobebp = 1e-18
alter cprobex = 1e-18
alter @vprobebp[acmag] = 0
alter @vprobex[acmag] = 0
alter @vsig[acmag] = 1
echo "* phase zero of bp over vin by code" > tuning.txt
foreach probe_code {tuning_codes}
  set apply = $probe_code
{setcode}
  ac dec 200 20 5k
  let phase = ph(v(bp)/v(vin))
  let fine = -1
  meas ac fine when phase=0
  if fine < 0
    echo "Error: no phase crossing of the bandpass between 20 hz and 5 khz at code $probe_code"
  end
  echo "zero_$probe_code = $&fine" >> tuning.txt
  let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
  echo "iref_$probe_code = $&iref" >> tuning.txt
  destroy all
end
.endc
.end
"""

# the 4 kHz range and the wide mode each start a deck of their own at the trimmed code, with the
# mode pin high from the first operating point: switched inside the channel deck, the next
# operating point found the reference off on every other solve
MODE_DECK = """channel, {mode}: trimmed code at the corner
.include {header}
.include {netlist}
{fixture}
{probes}

.control
set num_threads=1
let level = @vdd[dc]
set level = "$&level"
set apply = {code}
{setcode}
alter {pin} dc = $level
alter @{pin}[pwl] = [ 0 $level 1 $level ]
echo "* {mode} at code {code}" > {settings}
{body}
.endc
.end
"""

RANGE_BODY = """ac dec 100 400 40k
write ac_4k.raw v(bp) v(lp) v(vin)
let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
echo "iref_sweep_4k = $&iref" >> channel_4k.txt
let phase = ph(v(bp)/v(vin))
let zero_coarse = -1
meas ac zero_coarse when phase=0
if zero_coarse < 0
  echo "Error: no phase crossing of the bandpass between 400 hz and 40 khz in the 4 khz range"
end
let sweep_low = 0.96 * zero_coarse
let sweep_high = 1.04 * zero_coarse
set sweep_low = "$&sweep_low"
set sweep_high = "$&sweep_high"
ac lin 161 $sweep_low $sweep_high
let phase = ph(v(bp)/v(vin))
let zero_fine = -1
meas ac zero_fine when phase=0
if zero_fine < 0
  echo "Error: no phase crossing of the bandpass between $sweep_low and $sweep_high hz in the 4 khz range"
end
set probe_hz = "$&zero_fine"
echo "centre_zero_4k_hz = $probe_hz" >> channel_4k.txt
let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
echo "iref_zero_4k = $&iref" >> channel_4k.txt

{capacitances}"""

WIDE_BODY = """ac dec 100 100 10k
write ac_wide.raw v(bp) v(lp) v(vin)
let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
echo "iref_wide = $&iref" >> wide.txt"""

# node capacitances from the AC admittance at $probe_hz, in the range in use
CAPACITANCE_BLOCK = """* c1: vin and bp driven together, so that g1 sees no input; x tied down
alter cprobebp = 1e-6
alter ctiex = 1e-6
alter @vprobebp[acmag] = 1
ac lin 1 $probe_hz $probe_hz
let admittance = -i(vprobebp) / v(bp)
let c1 = imag(admittance) / (2 * pi * $probe_hz)
let g_bp = real(admittance)
echo "c1{suffix} = $&c1" >> {settings}
echo "g_bp{suffix} = $&g_bp" >> {settings}
let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
echo "iref_c1{suffix} = $&iref" >> {settings}
alter cprobebp = 1e-18
alter ctiex = 1e-18
alter @vprobebp[acmag] = 0

* c2: x driven with vin quiet and bp tied down; the lead resistor and c2 hang on x
alter @vsig[acmag] = 0
alter cprobex = 1e-6
alter ctiebp = 1e-6
alter @vprobex[acmag] = 1
ac lin 1 $probe_hz $probe_hz
let admittance = -i(vprobex) / v(xdut.xbp.x)
let c2 = imag(admittance) / (2 * pi * $probe_hz)
let g_x = real(admittance)
echo "c2{suffix} = $&c2" >> {settings}
echo "g_x{suffix} = $&g_x" >> {settings}
let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
echo "iref_c2{suffix} = $&iref" >> {settings}
alter cprobex = 1e-18
alter ctiebp = 1e-18
alter @vprobex[acmag] = 0

* c3: vin and lp driven together
alter @vsig[acmag] = 1
alter cprobelp = 1e-6
alter @vprobelp[acmag] = 1
ac lin 1 $probe_hz $probe_hz
let admittance = -i(vprobelp) / v(lp)
let c3 = imag(admittance) / (2 * pi * $probe_hz)
let g_lp = real(admittance)
echo "c3{suffix} = $&c3" >> {settings}
echo "g_lp{suffix} = $&g_lp" >> {settings}
let iref = @n.xdut.xref.xn3.nsg13_lv_nmos[ids]
echo "iref_c3{suffix} = $&iref" >> {settings}
alter cprobelp = 1e-18
alter @vprobelp[acmag] = 0"""


class BenchError(Exception):
    pass


def inline(path: Path, supplied: frozenset[str] = frozenset()) -> str:
    """A deck fragment with its $ROOT includes read in, as the sign-off does for a deck.

    The include of circuits/NAME.sp is left out for each cell NAME in supplied, the cells that
    $SIGNOFF_NETLIST defines, so that those come from the sign-off's netlist alone.
    """
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)\s*$", line, re.IGNORECASE)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        cell = re.fullmatch(r"circuits/(\w+)\.sp", match.group(1))
        if cell and cell.group(1) in supplied:
            lines.append(f"* {match.group(1)} comes from the sign-off netlist")
        else:
            lines.append(inline(ROOT / match.group(1), supplied))
    return "\n".join(lines)


def defined_cells(netlist: Path) -> frozenset[str]:
    """Names of the subcircuits that a netlist defines."""
    names = re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
    if not names:
        raise BenchError(f"{netlist}: no subcircuit")
    return frozenset(names)


def run_spice(folder: Path, name: str, text: str) -> None:
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped on {deck.name} with exit code {result.returncode}; see {log}")
    errors = [line for line in log.read_text(errors="replace").splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice reported errors on {deck.name}: {errors[0].strip()}; see {log}")


def transconductance(folder: Path) -> tuple[list[float], list[float]]:
    """Size of the gm of G2 and G3 in place at every code; code 0 turns the transconductors off."""
    codes = range(1, CODES)
    keys = [f"{kind}_{part}_{code}" for code in codes for kind in ("g2", "g3") for part in ("real", "imag")]
    values = read_settings(folder / "gm.txt", keys + [f"iref_{code}" for code in codes])
    g2, g3 = [0.0], [0.0]
    for code in codes:
        if reference_lost(values[f"iref_{code}"], code):
            print(f"model: the operating point lost the reference at code {code}, so its gm is not measured", file=sys.stderr)
            g2.append(0.0)
            g3.append(0.0)
            continue
        sizes = {}
        for kind in ("g2", "g3"):
            real, imag = values[f"{kind}_real_{code}"], values[f"{kind}_imag_{code}"]
            sizes[kind] = math.hypot(real, imag)
            if real > 0 and abs(math.atan2(imag, real)) <= MAX_GM_PHASE and GM_RANGE[0] <= sizes[kind] <= GM_RANGE[1]:
                continue

            # at ss and -20 C bit 0 alone leaves the tails off, so code 1 alone may read as off
            if code == 1 and sizes[kind] < GM_RANGE[0]:
                sizes[kind] = 0.0
                continue
            raise BenchError(f"{kind} at code {code} is {real:.4g} {imag:+.4g}j S, negative or out of range")
        if (sizes["g2"] == 0.0) != (sizes["g3"] == 0.0):
            raise BenchError(f"at code {code} one of g2 and g3 is off and the other runs")
        if sizes["g2"] == 0.0:
            print(f"model: the transconductors are off at code {code} ({values[f'g2_real_{code}']:.3g} S)", file=sys.stderr)
        g2.append(sizes["g2"])
        g3.append(sizes["g3"])
    return g2, g3


def reference_lost(iref: float, code: int) -> bool:
    """True where the operating point at a code below FIRST_RUNNING_CODE has the reference off."""
    if IREF_RANGE[0] <= iref <= IREF_RANGE[1]:
        return False
    if code < FIRST_RUNNING_CODE:
        return True
    raise BenchError(f"reference current {iref:.4g} A at code {code}, so the operating point is not the running one")


def tuning_curve(folder: Path) -> dict[int, float]:
    """The channel's phase-zero centre at each of TUNING_CODES whose operating point kept the reference."""
    values = read_settings(folder / "tuning.txt", [f"{kind}_{code}" for code in TUNING_CODES for kind in ("zero", "iref")])
    curve = {}
    for code in TUNING_CODES:
        if reference_lost(values[f"iref_{code}"], code):
            print(f"model: the operating point lost the reference at code {code}, so its phase zero is not measured", file=sys.stderr)
            continue
        centre = values[f"zero_{code}"]
        if not 1.0 <= centre <= 20e3:
            raise BenchError(f"phase zero at code {code} is {centre:.4g} Hz, outside 1 Hz to 20 kHz")
        curve[code] = centre
    return curve


def capacitances(values: dict[str, float], which: int = 0) -> dict[str, float]:
    """C1, C2 and C3 of one range, 0 for 1 kHz and 1 for 4 kHz, under their parameter names."""
    low, high = CAPACITANCE_RANGES[which]
    names = [f"{name}{SUFFIXES[which]}" for name in ("c1", "c2", "c3")]
    for name in names:
        if not low <= values[name] <= high:
            raise BenchError(f"{name} measured at {values[name] * 1e12:.4g} pF, outside {low * 1e12:g} to {high * 1e12:g} pF")
    return {name: values[name] for name in names}


def capacitance_keys(which: int, kind: str = "value") -> list[str]:
    """Names that the capacitance block writes for one range: the values and conductances, or the
    reference current of each probe's operating point."""
    suffix = SUFFIXES[which]
    if kind == "iref":
        return [f"iref_{name}{suffix}" for name in ("c1", "c2", "c3")]
    return [f"{name}{suffix}" for name in ("c1", "c2", "c3", "g_bp", "g_x", "g_lp")]


def bandpass_response(path: Path) -> dict[str, float]:
    """Fitted centre and Q3 and the peak in dB of bp over vin in an AC raw file."""
    traces = read_traces(path, ["frequency", "v(bp)", "v(vin)"])
    if (traces["v(vin)"] == 0).any():
        raise MeasureError(f"{path.name}: v(vin) is zero at some frequency")
    response = traces["v(bp)"] / traces["v(vin)"]
    fit = fit_bandpass(traces["frequency"], response)
    if fit.gain < 0:
        raise MeasureError(f"{path.name}: inverted response")
    return {"fc_hz": fit.fc_hz, "q3": fit.q3, "peak_db": response_peak(traces["frequency"], response)[1]}


def reach(centres: dict[int, dict[int, float]], targets: list[float]) -> list[tuple[float, int, int, float]]:
    """For each target, the range and code whose model centre lies nearest in log frequency, and its
    error in percent; centres holds each range's centres by code, and codes under FIRST_RUNNING_CODE
    are passed over."""
    choices = [(which, code, centre) for which, by_code in sorted(centres.items())
               for code, centre in sorted(by_code.items()) if code >= FIRST_RUNNING_CODE]
    if not choices:
        raise MeasureError("no model centres at a running code")
    if not targets:
        raise MeasureError("no bank centres to reach")
    reached = []
    for target in targets:
        if not (math.isfinite(target) and target > 0):
            raise MeasureError(f"bank centre {target} is not a positive frequency")
        which, code, centre = min(choices, key=lambda choice: abs(math.log(choice[2] / target)))
        reached.append((target, which, code, error_pct(centre, target)))
    return reached


def bank_reach_pct(reached: list[tuple[float, int, int, float]]) -> float:
    """Worst error over the targets of their nearest range and code."""
    return max(error for _, _, _, error in reached)


def write_reach(path: Path, reached: list[tuple[float, int, int, float]], centres: dict[int, dict[int, float]],
                heading: str) -> None:
    lines = [f"# {heading}", "# target_hz rng code model_hz error_pct"]
    for target, which, code, error in reached:
        lines.append(f"{target:.2f} {which} {code} {centres[which][code]:.2f} {error:.3f}")
    path.write_text("\n".join(lines) + "\n")


def commit() -> str:
    """The checkout's commit, marked dirty when its files differ from it."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown (no git)"
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else "unknown (not a git checkout)"


def run_model(folder: Path, params: Path, centres: Path, centres_4k: Path, sources=SOURCES) -> None:
    log = folder / "icarus.log"
    program = folder / "centres.vvp"
    with log.open("w") as handle:
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(program), *[str(ROOT / source) for source in sources]],
            stdout=handle,
            stderr=subprocess.STDOUT,
        )
    if compiled.returncode != 0:
        raise BenchError(f"the model does not compile; see {log}")
    with log.open("a") as handle:
        ran = subprocess.run(
            ["vvp", "-n", str(program), f"+params={params}", f"+centres={centres}", f"+centres_4k={centres_4k}"],
            cwd=folder,
            stdout=handle,
            stderr=subprocess.STDOUT,
        )
    text = log.read_text(errors="replace")
    if ran.returncode != 0 or "FATAL" in text or "$finish called" not in text:
        raise BenchError(f"the model run stopped (exit code {ran.returncode}); see {log}")


def main() -> int:
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    run = commit()

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")

        # a figure never comes from an earlier run's files
        for name in OUTPUTS:
            (folder / name).unlink(missing_ok=True)

        # transistors
        fixture = inline(ROOT / "benches/fixture.sp", defined_cells(netlist))
        setcode = inline(ROOT / "benches/setcode.ctl")
        run_spice(
            folder,
            "channel",
            CHANNEL_DECK.format(
                header=header,
                netlist=netlist,
                fixture=fixture,
                probes=PROBES,
                trim=inline(ROOT / "benches/trim.ctl"),
                centre=inline(ROOT / "benches/centre.ctl"),
                setcode=setcode,
                tuning_codes=" ".join(str(code) for code in TUNING_CODES),
                capacitances=CAPACITANCE_BLOCK.format(suffix=SUFFIXES[0], settings="channel.txt"),
            ),
        )
        channel = read_settings(folder / "channel.txt", ["code", "centre_zero_hz", *capacitance_keys(0), *capacitance_keys(0, "iref")])
        code = int(channel["code"])
        if code != channel["code"] or code not in range(1, CODES):
            raise BenchError(f"trimmed code {channel['code']} is not a code from 1 to 63")
        for key in capacitance_keys(0, "iref"):
            reference_lost(channel[key], code)
        response = measure_ac(folder)

        # 4 kHz range and wide mode
        modes = {
            "channel_4k": ("4 khz range", "vrng", "channel_4k.txt",
                           RANGE_BODY.format(capacitances=CAPACITANCE_BLOCK.format(suffix=SUFFIXES[1], settings="channel_4k.txt"))),
            "channel_wide": ("wide mode", "vq", "wide.txt", WIDE_BODY),
        }
        for name, (mode, pin, settings, body) in modes.items():
            run_spice(
                folder,
                name,
                MODE_DECK.format(mode=mode, header=header, netlist=netlist, fixture=fixture, probes=PROBES, code=code,
                                 setcode=setcode, pin=pin, settings=settings, body=body),
            )
        operating_points = ["iref_sweep_4k", "iref_zero_4k", *capacitance_keys(1, "iref")]
        range_4k = read_settings(folder / "channel_4k.txt", ["centre_zero_4k_hz", *capacitance_keys(1), *operating_points])
        for key in operating_points:
            reference_lost(range_4k[key], code)
        reference_lost(read_settings(folder / "wide.txt", ["iref_wide"])["iref_wide"], code)
        channel |= range_4k
        response_4k = bandpass_response(folder / "ac_4k.raw")
        wide = bandpass_response(folder / "ac_wide.raw")
        g2, g3 = transconductance(folder)
        tuning = tuning_curve(folder)
        gm = [math.sqrt(a * b) for a, b in zip(g2, g3)]
        caps = capacitances(channel) | capacitances(channel, 1)

        # model
        params = folder / "model.params"
        at_1k, at_4k = f"{channel['centre_zero_hz']:.6g} Hz", f"{channel['centre_zero_4k_hz']:.6g} Hz"
        write_params(
            params,
            {
                **caps,
                "q3": response["q3"],
                "gain": 10 ** (response["peak_db"] / 20),
                "q3_4k": response_4k["q3"],
                "gain_4k": 10 ** (response_4k["peak_db"] / 20),
            },
            gm,
            {
                "c1": f"c1 in F: AC admittance at bp, vin driven with it and x tied down, at {at_1k}",
                "c2": f"c2 in F: AC admittance at x, lead resistor and c2 included, bp tied down, at {at_1k}",
                "c3": f"c3 in F: AC admittance at lp, vin driven with it, at {at_1k}",
                "q3": f"q3: fit of the channel's AC response at code {code}",
                "gain": f"gain: largest bp over vin of the channel's AC response at code {code}",
                "c1_4k": f"c1_4k in F: as c1 with rng = 1, at {at_4k}",
                "c2_4k": f"c2_4k in F: as c2 with rng = 1, at {at_4k}",
                "c3_4k": f"c3_4k in F: as c3 with rng = 1, at {at_4k}",
                "q3_4k": f"q3_4k: fit of the channel's AC response with rng = 1 at code {code}",
                "gain_4k": f"gain_4k: largest bp over vin of the channel's AC response with rng = 1 at code {code}",
                "gm": "gm in S: geometric mean of G2 and G3 in place in the channel, each code near its own centre",
            },
            [f"parameters of guavox_model at corner {corner}", "generated by the model bench, model/bench.py", f"run of commit {run}"],
        )
        centres_path, centres_4k_path = folder / "centres.txt", folder / "centres_4k.txt"
        run_model(folder, params, centres_path, centres_4k_path)
        # a code read as off has no centre in the model
        running = [value for value in range(1, CODES) if gm[value] > 0]
        centres = read_centres(centres_path, running)
        centres_4k = read_centres(centres_4k_path, running)

        # figures; the trim's centre is the phase zero of bp over vin, on both sides
        fc_error = error_pct(centres[code], channel["centre_zero_hz"])
        fc_4k_error = error_pct(centres_4k[code], channel["centre_zero_4k_hz"])
        placed = placement(centres, bank_centres())
        bank_error = bank_error_pct(centres, bank_centres())
        tuning_error = max(error_pct(centres[value], tuning[value]) for value in tuning if value in centres)
        targets = bank_centres(REACH_LOW_HZ, REACH_HIGH_HZ)
        if len(targets) != REACH_CENTRES:
            raise BenchError(f"{len(targets)} bank centres between {REACH_LOW_HZ:g} and {REACH_HIGH_HZ:g} Hz, not {REACH_CENTRES}")
        by_range = {0: centres, 1: centres_4k}
        reached = reach(by_range, targets)
        write_reach(folder / "reach.txt", reached, by_range, f"best range and code for each bank centre, model at corner {corner}, run of commit {run}")
    except (BenchError, MeasureError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1

    with (folder / "model.log").open("w") as log:
        log.write(f"corner {corner}, trimmed code {code}\n")
        log.write(f"transistors: fit centre {response['fc_hz']:.6g} Hz, zero phase {channel['centre_zero_hz']:.6g} Hz\n")
        log.write(f"model: centre {centres[code]:.6g} Hz at code {code}\n")
        log.write(f"in place at code {code}: g2 {g2[code] * 1e9:.5g} nS, g3 {g3[code] * 1e9:.5g} nS, fitted q3 {response['q3']:.4g}\n")
        log.write(f"conductance at bp {channel['g_bp']:.4g} S, x {channel['g_x']:.4g} S, lp {channel['g_lp']:.4g} S\n")
        log.write(f"4 kHz range: transistors fit centre {response_4k['fc_hz']:.6g} Hz, zero phase {channel['centre_zero_4k_hz']:.6g} Hz, "
                  f"model {centres_4k[code]:.6g} Hz, fitted q3 {response_4k['q3']:.4g}\n")
        log.write(f"4 kHz range: conductance at bp {channel['g_bp_4k']:.4g} S, x {channel['g_x_4k']:.4g} S, lp {channel['g_lp_4k']:.4g} S\n")
        log.write(f"wide mode: transistors fit centre {wide['fc_hz']:.6g} Hz, q3 {wide['q3']:.4g}, peak {wide['peak_db']:.3f} dB\n")
        for tuning_code in TUNING_CODES:
            if tuning_code not in tuning:
                log.write(f"code {tuning_code}: operating point lost the reference, not measured\n")
                continue
            if tuning_code not in centres:
                log.write(f"code {tuning_code}: transistors {tuning[tuning_code]:.6g} Hz, off in the model\n")
                continue
            log.write(f"code {tuning_code}: transistors {tuning[tuning_code]:.6g} Hz, model {centres[tuning_code]:.6g} Hz, "
                      f"{error_pct(centres[tuning_code], tuning[tuning_code]):.3f}%\n")
        for target, best, error in placed:
            log.write(f"bank centre {target:.2f} Hz: code {best} at {centres[best]:.2f} Hz, {error:.3f}%\n")
        for target, which, best, error in reached:
            log.write(f"reach {target:.2f} Hz: {RANGE_NAMES[which]} range, code {best} at {by_range[which][best]:.2f} Hz, {error:.3f}%\n")

    figures = {
        "code": code,
        "fc_hz": channel["centre_zero_hz"],
        "fit_fc_hz": response["fc_hz"],
        "model_fc_hz": centres[code],
        "q3": response["q3"],
        "peak_db": response["peak_db"],
        "c1_pf": caps["c1"] * 1e12,
        "c2_pf": caps["c2"] * 1e12,
        "c3_pf": caps["c3"] * 1e12,
        "g2_ns": g2[code] * 1e9,
        "g3_ns": g3[code] * 1e9,
        "fc_error_pct": fc_error,
        "tuning_error_pct": tuning_error,
        "bank_error_pct": bank_error,
        "fc_4k_hz": channel["centre_zero_4k_hz"],
        "model_fc_4k_hz": centres_4k[code],
        "fc_4k_error_pct": fc_4k_error,
        "q3_4k": response_4k["q3"],
        "peak_4k_db": response_4k["peak_db"],
        "c1_4k_pf": caps["c1_4k"] * 1e12,
        "c2_4k_pf": caps["c2_4k"] * 1e12,
        "c3_4k_pf": caps["c3_4k"] * 1e12,
        "q3_wide": wide["q3"],
        "peak_wide_db": wide["peak_db"],
        "bank_reach_pct": bank_reach_pct(reached),
    }
    return print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
