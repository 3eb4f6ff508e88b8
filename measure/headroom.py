import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.errors import MeasureError

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GROUND = {"0", "gnd"}

# a vdss row needs its own saturation voltage plus this, and never less than the flat floor
VDSS_EXTRA_UT = 1.0
VDSS_FLOOR_UT = 4.0


@dataclass(frozen=True)
class Device:
    path: tuple[tuple[str, str], ...]
    drain: str
    source: str
    pmos: bool
    drawn: str = ""
    depth: int = 0
    gate: str = ""

    @property
    def name(self) -> str:
        name = ".".join(instance for instance, _ in self.path)
        return f"{name} (drawn {self.drawn})" if self.drawn else name

    @property
    def instance(self) -> str:
        """The simulator's name of the device; a drawn device keeps its extracted name."""
        if not self.drawn:
            return ".".join(instance for instance, _ in self.path)
        return ".".join([instance for instance, _ in self.path[: self.depth]] + [self.drawn])

    @property
    def model(self) -> str:
        return self.path[-1][1]


@dataclass(frozen=True)
class Need:
    cell: str
    device: str
    ut: float | None
    bit: int | None
    reason: str
    vdss: bool = False
    stack: bool = False


@dataclass(frozen=True)
class Margin:
    device: str
    margin_ut: float
    vds_ut: float = 0.0
    need_ut: float = 0.0
    vdss_ut: float | None = None
    reason: str = ""

    def describe(self) -> str:
        rule = f"{self.need_ut:.2f} UT"
        if self.vdss_ut is not None:
            rule += f" (vdss {self.vdss_ut:.2f} UT + {VDSS_EXTRA_UT:g})"
        return f"{self.device}, {self.reason}: VDS {self.vds_ut:.2f} UT against {rule}"


def read_netlist(path: str | Path) -> tuple[dict, list]:
    """Subcircuits (name: ports, instances) and top-level instances of a deck and its local includes."""
    path = Path(path)
    subcircuits: dict[str, tuple[list[str], list]] = {}
    top: list = []
    _read_into(path, subcircuits, top, set())
    return subcircuits, top


def _read_into(path, subcircuits, top, seen):
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    if path.resolve() in seen:
        return
    seen.add(path.resolve())

    current = None
    for line in _joined_lines(path.read_text(errors="replace")):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            # kit files lie outside the run folder and hold no cell of the project
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if target.resolve().is_relative_to(path.parent.resolve()):
                _read_into(target, subcircuits, top, seen)
        elif keyword == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif keyword == ".control":
            break
        elif keyword.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            if len(nets) < 2:
                raise MeasureError(f"{path}: instance without a cell: {line}")
            instance = (keyword, nets[:-1], nets[-1])
            if current is None:
                top.append(instance)
            else:
                subcircuits[current][1].append(instance)


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_schematics(paths) -> dict:
    """Subcircuits of the project's own cell files, to name the devices of a drawn cell."""
    subcircuits: dict = {}
    for path in paths:
        found, _ = read_netlist(path)
        subcircuits.update(found)
    if not subcircuits:
        raise MeasureError("no schematic cells")
    return subcircuits


def mos_devices(subcircuits: dict, top: list, root: str, schematics: dict | None = None) -> list[Device]:
    """Every MOS device under the top-level instance root, with its nets named from the top.

    A drawn cell arrives extracted and flat: its devices are numbered afresh, and an inner net
    of its instance x1 is named x1_net. Each such device takes the name of the schematic device
    with the same drain, gate and source, so that it meets the same headroom row."""
    for instance, nets, cell in top:
        if instance == root.lower():
            break
    else:
        raise MeasureError(f"no top-level instance {root}")
    devices: list[Device] = []
    _expand(subcircuits, instance, nets, cell, (), {}, devices, schematics or {})
    if not devices:
        raise MeasureError(f"no MOS device under {root}")
    return devices


def _resolver(path, parent_nets, joiner="."):
    def resolve(net):
        if net in GROUND:
            return "0"
        if net in parent_nets:
            return parent_nets[net]
        return joiner.join([name for name, _ in path] + [net]) if path else net

    return resolve


def _expand(subcircuits, instance, nets, cell, path, parent_nets, devices, schematics):
    resolve = _resolver(path, parent_nets)
    if cell in MOS_MODELS:
        drain, gate, source = (resolve(net) for net in nets[:3])
        devices.append(Device(path + ((instance, cell),), drain, source, "pmos" in cell, gate=gate))
        return
    if cell not in subcircuits:
        return
    ports, body = subcircuits[cell]
    if len(ports) != len(nets):
        raise MeasureError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, (resolve(net) for net in nets)))
    here = path + ((instance, cell),)
    if _drawn(body, schematics.get(cell)):
        _name_drawn(body, here, mapping, devices, schematics, cell)
        return
    for child, child_nets, child_cell in body:
        _expand(subcircuits, child, child_nets, child_cell, here, mapping, devices, schematics)


def _drawn(body, schematic):
    if schematic is None:
        return False
    names = {child for child, _, _ in schematic[1]}
    return any(cell in MOS_MODELS and child not in names for child, _, cell in body)


def _name_drawn(body, here, mapping, devices, schematics, cell):
    ports, _ = schematics[cell]
    if set(ports) != set(mapping):
        raise MeasureError(f"the drawn {cell} and its schematic differ in their ports")
    prefix = ".".join(name for name, _ in here)

    # schematic devices by type and terminal nets, inner nets named as the extraction names them
    reference: dict = {}
    for path, nets, pmos in _flat_devices(schematics, cell, (), mapping, prefix):
        # source and drain of a drawn device come in either order
        drain, gate, source = nets
        reference.setdefault((drain, gate, source, pmos), (path, drain, source))
        reference.setdefault((source, gate, drain, pmos), (path, drain, source))

    resolve = _resolver(here, mapping)
    for child, child_nets, child_cell in body:
        if child_cell not in MOS_MODELS:
            continue
        drain, gate, source = (resolve(net) for net in child_nets[:3])
        key = (drain, gate, source, "pmos" in child_cell)
        if key not in reference:
            raise MeasureError(
                f"drawn device {prefix}.{child} on {drain}, {gate}, {source} matches no device of the {cell} schematic"
            )
        path, drain, source = reference[key]
        devices.append(Device(here + path, drain, source, key[3], child, len(here), gate))


def _flat_devices(schematics, cell, path, mapping, prefix):
    ports, body = schematics[cell]
    inner = "_".join(name for name, _ in path)

    def resolve(net):
        if net in GROUND:
            return "0"
        if net in mapping:
            return mapping[net]
        return f"{prefix}.{inner}_{net}" if inner else f"{prefix}.{net}"

    for child, child_nets, child_cell in body:
        if child_cell in MOS_MODELS:
            yield path + ((child, child_cell),), tuple(resolve(net) for net in child_nets[:3]), "pmos" in child_cell
        elif child_cell in schematics:
            child_ports = schematics[child_cell][0]
            if len(child_ports) != len(child_nets):
                raise MeasureError(f"{child}: {len(child_nets)} nets for the {len(child_ports)} ports of {child_cell}")
            child_mapping = dict(zip(child_ports, (resolve(net) for net in child_nets)))
            yield from _flat_devices(schematics, child_cell, path + ((child, child_cell),), child_mapping, prefix)


def read_needs(path: str | Path) -> list[Need]:
    """Rows `*@ cell device need [while bN] reason` of a deck; the first row is the heading.

    need is a flat drain-source voltage in UT, `vdss` for the device's own saturation voltage
    from the model plus VDSS_EXTRA_UT (never under VDSS_FLOOR_UT), or `exempt`.
    `stack` after the need (and after `while bN`) makes the row's fingers under one instance a
    series stack with a common gate, judged once across its two end nets: a diode built of
    segments in series is one diode, whose reverse term is set by the whole stack's VDS."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    needs = []
    rows = [line[2:].split() for line in path.read_text().splitlines() if line.startswith("*@")]
    for number, words in enumerate(rows[1:], 2):
        if len(words) < 3:
            raise MeasureError(f"{path}: row {number} of the needs is short: {' '.join(words)}")
        cell, device, need = words[0].lower(), words[1].lower(), words[2].lower()
        rest = words[3:]
        if need == "exempt":
            if not rest:
                raise MeasureError(f"{path}: exempt {cell} {device} gives no reason")
            needs.append(Need(cell, device, None, None, " ".join(rest)))
            continue
        vdss = need == "vdss"
        try:
            ut = VDSS_FLOOR_UT if vdss else float(need)
        except ValueError:
            raise MeasureError(f"{path}: need of {cell} {device} is neither a number nor vdss: {need}") from None
        bit = None
        if len(rest) >= 2 and rest[0].lower() == "while":
            match = re.fullmatch(r"b([0-5])", rest[1].lower())
            if not match:
                raise MeasureError(f"{path}: {cell} {device} counts while an unknown bit: {rest[1]}")
            bit = int(match.group(1))
            rest = rest[2:]
        stack = bool(rest) and rest[0].lower() == "stack"
        if stack:
            rest = rest[1:]
            if vdss:
                raise MeasureError(f"{path}: {cell} {device} is a stack judged by vdss, which has no one device")
        if not rest:
            raise MeasureError(f"{path}: {cell} {device} gives no reason")
        needs.append(Need(cell, device, ut, bit, " ".join(rest), vdss, stack))
    if not needs:
        raise MeasureError(f"{path}: no needs rows")
    return needs


def assign_needs(devices: list[Device], needs: list[Need]) -> dict[Device, Need]:
    """The row of each device, from its outermost cell that has one; a device or row left over is an error."""
    table: dict[tuple[str, str], Need] = {}
    for need in needs:
        key = (need.cell, need.device)
        if key in table:
            raise MeasureError(f"two rows for {need.cell} {need.device}")
        table[key] = need

    assigned = {}
    uncovered = []
    named = set()
    for device in devices:
        found = None
        for key in _keys(device):
            if key in table:
                named.add(key)
                found = found or table[key]
        if found is None:
            uncovered.append(device.name)
        else:
            assigned[device] = found

    if uncovered:
        shown = ", ".join(uncovered[:8]) + (f" and {len(uncovered) - 8} more" if len(uncovered) > 8 else "")
        raise MeasureError(f"{len(uncovered)} devices have no headroom row: {shown}")
    unused = sorted(set(table) - named)
    if unused:
        raise MeasureError("headroom rows that match no device: " + ", ".join(f"{c} {d}" for c, d in unused))
    return assigned


def _keys(device):
    # outermost cell first, the whole instance name before the one without its finger number
    instances = [instance for instance, _ in device.path]
    last = instances[-1]
    names = [last] + ([re.sub(r"_\d+$", "", last)] if re.search(r"_\d+$", last) else [])
    for depth, (_, cell) in enumerate(device.path[:-1]):
        inner = ".".join(instances[depth + 1 : -1])
        for name in names:
            yield cell, f"{inner}.{name}" if inner else name


def margins(
    assigned: dict[Device, Need], voltages: dict[str, float], ut: float, code: int, vdss: dict[str, float] | None = None
) -> list[Margin]:
    """Drain-source voltage in ut less the need, for each device that must stay saturated.

    vdss holds each device's saturation voltage in V from the operating point, by its instance name."""
    if not ut > 0:
        raise MeasureError(f"thermal voltage of {ut} V")
    if not 0 <= code <= 63 or code != int(code):
        raise MeasureError(f"code {code} is not a 6-bit code")
    result = []
    stacks: dict = {}
    for device, need in assigned.items():
        if need.ut is None:
            continue
        if need.bit is not None and not (int(code) >> need.bit) & 1:
            continue
        if need.stack:
            stacks.setdefault((device.path[:-1], need), []).append(device)
            continue
        drain, source = _voltage(voltages, device.drain), _voltage(voltages, device.source)
        vds_ut = (source - drain if device.pmos else drain - source) / ut
        need_ut, vdss_ut = need.ut, None
        if need.vdss:
            saturation = (vdss or {}).get(device.instance)
            if saturation is None or not math.isfinite(saturation) or saturation <= 0:
                raise MeasureError(f"no saturation voltage of {device.name} in the operating point")
            vdss_ut = saturation / ut
            need_ut = max(vdss_ut + VDSS_EXTRA_UT, need.ut)
        result.append(Margin(device.name, vds_ut - need_ut, vds_ut, need_ut, vdss_ut, need.reason))
    for (parent, need), members in stacks.items():
        drain, source = _stack_ends(members)
        pmos = members[0].pmos
        low, high = (drain, source) if pmos else (source, drain)
        vds_ut = (_voltage(voltages, high) - _voltage(voltages, low)) / ut
        name = ".".join([instance for instance, _ in parent] + [need.device])
        result.append(Margin(f"{name} ({len(members)} in series)", vds_ut - need.ut, vds_ut, need.ut, None, need.reason))
    if not result:
        raise MeasureError("no device must stay saturated")
    return result


def _stack_ends(members: list[Device]) -> tuple[str, str]:
    """Drain and source ends of a series stack with one gate: the one drain and the one source that no other member shares."""
    if len({d.pmos for d in members}) != 1:
        raise MeasureError(f"stack of {members[0].name} mixes nmos and pmos")
    if len({d.gate for d in members}) != 1:
        raise MeasureError(f"the {len(members)} devices of the stack of {members[0].name} do not share one gate")
    nets = [d.drain for d in members] + [d.source for d in members]
    drains = [d.drain for d in members if nets.count(d.drain) == 1]
    sources = [d.source for d in members if nets.count(d.source) == 1]
    if len(drains) != 1 or len(sources) != 1:
        raise MeasureError(f"the {len(members)} devices of the stack of {members[0].name} are not one series chain")
    return drains[0], sources[0]


def vdss_script(assigned: dict[Device, Need]) -> str:
    """ngspice script that appends `instance = vdss` of every vdss row's device to vdss_$case.txt."""
    lines = ["*ng_script"]
    for instance, model in sorted({(d.instance, d.model) for d, need in assigned.items() if need.vdss}):
        lines.append(f'echo "{instance} = $&@n.{instance}.n{model}[vdss]" >> vdss_{{$case}}.txt')
    if len(lines) == 1:
        raise MeasureError("no device is judged by its saturation voltage")
    return "\n".join(lines) + "\n"


def _voltage(voltages, net):
    if net == "0":
        return 0.0
    for name in (net, f"v({net})"):
        if name in voltages:
            return float(voltages[name])
    raise MeasureError(f"no voltage of net {net} in the operating point")


def main(argv: list[str]) -> int:
    """python3 -m measure.headroom NETLIST NEEDS SCRIPT: write the vdss script for a run's netlist."""
    if len(argv) != 3:
        print("usage: python3 -m measure.headroom NETLIST NEEDS SCRIPT", file=sys.stderr)
        return 2
    netlist, needs, script = (Path(arg) for arg in argv)
    root = Path(__file__).resolve().parents[1]
    try:
        subcircuits, top = read_netlist(netlist)
        schematics = read_schematics(sorted((root / "circuits").glob("*.sp")))
        assigned = assign_needs(mos_devices(subcircuits, top, "xdut", schematics), read_needs(needs))
        script.write_text(vdss_script(assigned))
    except MeasureError as err:
        print(f"headroom: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
