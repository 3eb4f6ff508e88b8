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
from measure.post import measure_ac, print_figures, read_settings  # noqa: E402
from model.params import CODES, FIRST_RUNNING_CODE, write_params  # noqa: E402

CAPACITANCE_RANGE = (6e-12, 30e-12)
GM_RANGE = (1e-11, 1e-6)

# a failed operating point falls back to a transient one that can leave the reference off; below
# FIRST_RUNNING_CODE, far under every bank code, that code is left unmeasured, and anywhere else it
# stops the bench
IREF_RANGE = (10e-9, 40e-9)
MAX_GM_PHASE = 0.2
SOURCES = ["model/guavox_model.sv", "model/centre_meter.sv", "model/centres_tb.sv"]
# files that the simulations and the model write into the run folder
OUTPUTS = ["channel.txt", "ac.raw", "gm.txt", "tuning.txt", "model.params", "centres.txt", "centres.vvp"]
# codes at which the channel's own centre is measured, for the tuning curve
TUNING_CODES = [1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 63]
SPICE_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!|no such vector|unknown subckt|"
    r"could not find|unable to open|undefined parameter",
    re.IGNORECASE,
)

# the channel in the ac bench's fixture, with probes for the node capacitances and the gyrator's gm
# each probe couples a source to its node, or ties a node to ground, through a capacitor that
# idles at 1e-18 F and is raised to 1 uF only for its own measurement
CHANNEL_DECK = """channel: trimmed response, node capacitances and gyrator gm in place at the corner
.include {header}
.include {netlist}
{fixture}
vsig sig cmdiv dc 0 ac 1

vprobebp probebp 0 dc 0 ac 0
cprobebp probebp bp 1e-18
vprobex probex 0 dc 0 ac 0
cprobex probex xdut.xbp.x 1e-18
vprobelp probelp 0 dc 0 ac 0
cprobelp probelp lp 1e-18
ctiex xdut.xbp.x 0 1e-18
ctiebp bp 0 1e-18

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

* c1: vin and bp driven together, so that g1 sees no input; x tied down
alter cprobebp = 1e-6
alter ctiex = 1e-6
alter @vprobebp[acmag] = 1
ac lin 1 $centre $centre
let admittance = -i(vprobebp) / v(bp)
let c1 = imag(admittance) / (2 * pi * $centre)
let g_bp = real(admittance)
echo "c1 = $&c1" >> channel.txt
echo "g_bp = $&g_bp" >> channel.txt
alter cprobebp = 1e-18
alter ctiex = 1e-18
alter @vprobebp[acmag] = 0

* c2: x driven with vin quiet and bp tied down; the lead resistor and c2 hang on x
alter @vsig[acmag] = 0
alter cprobex = 1e-6
alter ctiebp = 1e-6
alter @vprobex[acmag] = 1
ac lin 1 $centre $centre
let admittance = -i(vprobex) / v(xdut.xbp.x)
let c2 = imag(admittance) / (2 * pi * $centre)
let g_x = real(admittance)
echo "c2 = $&c2" >> channel.txt
echo "g_x = $&g_x" >> channel.txt
alter cprobex = 1e-18
alter ctiebp = 1e-18
alter @vprobex[acmag] = 0

* c3: vin and lp driven together
alter @vsig[acmag] = 1
alter cprobelp = 1e-6
alter @vprobelp[acmag] = 1
ac lin 1 $centre $centre
let admittance = -i(vprobelp) / v(lp)
let c3 = imag(admittance) / (2 * pi * $centre)
let g_lp = real(admittance)
echo "c3 = $&c3" >> channel.txt
echo "g_lp = $&g_lp" >> channel.txt
alter cprobelp = 1e-18
alter @vprobelp[acmag] = 0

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


def capacitances(values: dict[str, float]) -> dict[str, float]:
    low, high = CAPACITANCE_RANGE
    for name in ("c1", "c2", "c3"):
        if not low <= values[name] <= high:
            raise BenchError(f"{name} measured at {values[name] * 1e12:.4g} pF, outside {low * 1e12:g} to {high * 1e12:g} pF")
    return {name: values[name] for name in ("c1", "c2", "c3")}


def commit() -> str:
    """The checkout's commit, marked dirty when its files differ from it."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown (no git)"
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else "unknown (not a git checkout)"


def run_model(folder: Path, params: Path, centres: Path, sources=SOURCES) -> None:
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
            ["vvp", "-n", str(program), f"+params={params}", f"+centres={centres}"],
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
        run_spice(
            folder,
            "channel",
            CHANNEL_DECK.format(
                header=header,
                netlist=netlist,
                fixture=inline(ROOT / "benches/fixture.sp", defined_cells(netlist)),
                trim=inline(ROOT / "benches/trim.ctl"),
                centre=inline(ROOT / "benches/centre.ctl"),
                setcode=inline(ROOT / "benches/setcode.ctl"),
                tuning_codes=" ".join(str(code) for code in TUNING_CODES),
            ),
        )
        channel = read_settings(folder / "channel.txt", ["code", "centre_zero_hz", "c1", "c2", "c3", "g_bp", "g_x", "g_lp"])
        code = int(channel["code"])
        if code != channel["code"] or code not in range(1, CODES):
            raise BenchError(f"trimmed code {channel['code']} is not a code from 1 to 63")
        response = measure_ac(folder)
        g2, g3 = transconductance(folder)
        tuning = tuning_curve(folder)
        gm = [math.sqrt(a * b) for a, b in zip(g2, g3)]
        caps = capacitances(channel)

        # model
        params = folder / "model.params"
        write_params(
            params,
            {**caps, "q3": response["q3"], "gain": 10 ** (response["peak_db"] / 20)},
            gm,
            {
                "c1": f"c1 in F: AC admittance at bp, vin driven with it and x tied down, at {channel['centre_zero_hz']:.6g} Hz",
                "c2": f"c2 in F: AC admittance at x, lead resistor and c2 included, bp tied down, at {channel['centre_zero_hz']:.6g} Hz",
                "c3": f"c3 in F: AC admittance at lp, vin driven with it, at {channel['centre_zero_hz']:.6g} Hz",
                "q3": f"q3: fit of the channel's AC response at code {code}",
                "gain": f"gain: largest bp over vin of the channel's AC response at code {code}",
                "gm": "gm in S: geometric mean of G2 and G3 in place in the channel, each code near its own centre",
            },
            [f"parameters of guavox_model at corner {corner}", "generated by the model bench, model/bench.py", f"run of commit {run}"],
        )
        centres_path = folder / "centres.txt"
        run_model(folder, params, centres_path)
        # a code read as off has no centre in the model
        running = [value for value in range(1, CODES) if gm[value] > 0]
        centres = read_centres(centres_path, running)

        # figures; the trim's centre is the phase zero of bp over vin, on both sides
        fc_error = error_pct(centres[code], channel["centre_zero_hz"])
        placed = placement(centres, bank_centres())
        bank_error = bank_error_pct(centres, bank_centres())
        tuning_error = max(error_pct(centres[value], tuning[value]) for value in tuning if value in centres)
    except (BenchError, MeasureError, OSError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1

    with (folder / "model.log").open("w") as log:
        log.write(f"corner {corner}, trimmed code {code}\n")
        log.write(f"transistors: fit centre {response['fc_hz']:.6g} Hz, zero phase {channel['centre_zero_hz']:.6g} Hz\n")
        log.write(f"model: centre {centres[code]:.6g} Hz at code {code}\n")
        log.write(f"in place at code {code}: g2 {g2[code] * 1e9:.5g} nS, g3 {g3[code] * 1e9:.5g} nS, fitted q3 {response['q3']:.4g}\n")
        log.write(f"conductance at bp {channel['g_bp']:.4g} S, x {channel['g_x']:.4g} S, lp {channel['g_lp']:.4g} S\n")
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
    }
    return print_figures("model", figures)


if __name__ == "__main__":
    sys.exit(main())
