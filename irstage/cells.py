import functools
import os
import re
from collections import Counter
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

RAILS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}

DEVICE_PREFIX = "sky130_fd_pr__"
SIZE_DIGITS = 6
MATCH_STEPS = 200_000

_SCALE = {
    "f": Decimal("1e-15"),
    "p": Decimal("1e-12"),
    "n": Decimal("1e-9"),
    "u": Decimal("1e-6"),
    "m": Decimal("1e-3"),
    "k": Decimal("1e3"),
    "meg": Decimal("1e6"),
    "g": Decimal("1e9"),
    "t": Decimal("1e12"),
}
_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class NetlistError(Exception):
    pass


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    params: dict
    stage: str


@dataclass(frozen=True)
class Group:
    name: str
    model: str
    gate: str
    channel: tuple[str, str]
    body: str
    devices: tuple[Device, ...]
    terminals: tuple[str, ...]
    rails: tuple[str, ...]


@dataclass(frozen=True)
class Cell:
    name: str
    path: str
    pins: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    rails: tuple[str, ...]
    inner: tuple[str, ...]
    stages: tuple[str, ...]
    devices: tuple[Device, ...]
    groups: tuple[Group, ...]

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + self.outputs + self.inner


@dataclass
class _Subckt:
    name: str
    ports: list
    line: int
    cards: list


def spice_number(text: str) -> float:
    """Value of a SPICE number with an optional scale suffix; ValueError if it is not one."""
    match = _NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = Decimal(match.group(1))
    if match.group(2):
        value *= _SCALE[match.group(2).lower()]
    return float(value)


# netlist text

def _logical_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise NetlistError(f"{path}: cannot read netlist: {exc}") from exc

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = re.sub(r"(^|\s)\$.*$", "", raw).strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number}: continuation line with no line before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return [(number, re.sub(r"\s*=\s*", "=", text).split()) for number, text in lines]


def _read_subckts(path):
    subckts = {}
    current = None
    for number, tokens in _logical_lines(path):
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(
                    f"{path}:{current.line}: subcircuit {current.name} has no .ends before line {number}"
                )
            if len(tokens) < 2:
                raise NetlistError(f"{path}:{number}: .subckt without a name")
            name, ports = tokens[1], tokens[2:]
            if any("=" in port for port in ports):
                raise NetlistError(f"{path}:{number}: subcircuit parameters are not supported ({name})")
            repeated = sorted(port for port, count in Counter(ports).items() if count > 1)
            if repeated:
                raise NetlistError(f"{path}:{number}: subcircuit {name} repeats ports {' '.join(repeated)}")
            if name.lower() in subckts:
                raise NetlistError(f"{path}:{number}: subcircuit {name} is defined twice")
            current = _Subckt(name, ports, number, [])

        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends without .subckt")
            if len(tokens) > 1 and tokens[1].lower() != current.name.lower():
                raise NetlistError(f"{path}:{number}: .ends {tokens[1]} closes subcircuit {current.name}")
            subckts[current.name.lower()] = current
            current = None

        elif keyword == ".end":
            break

        elif current is None:
            # control cards such as .option and .include are skipped. A subcircuit that an .include
            # would bring in still fails as undefined once it is instantiated.
            if not keyword.startswith("."):
                raise NetlistError(f"{path}:{number}: element {tokens[0]} outside a subcircuit")

        elif keyword.startswith("."):
            raise NetlistError(f"{path}:{number}: {tokens[0]} inside subcircuit {current.name} is not supported")

        else:
            current.cards.append((number, tokens))

    if current is not None:
        raise NetlistError(f"{path}:{current.line}: subcircuit {current.name} has no .ends")
    return subckts


@functools.lru_cache(maxsize=8)
def _read_subckts_cached(path, mtime, size):
    return _read_subckts(path)


# flattening

def _split_card(path, number, tokens):
    if not tokens[0].lower().startswith("x"):
        raise NetlistError(f"{path}:{number}: element {tokens[0]} is not a subcircuit instance")
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not key or not value:
                raise NetlistError(f"{path}:{number}: {tokens[0]}: garbled parameter {token!r}")
            if key in params:
                raise NetlistError(f"{path}:{number}: {tokens[0]}: parameter {key} given twice")
            params[key] = value
        elif params:
            raise NetlistError(f"{path}:{number}: {tokens[0]}: node {token} after parameters")
        else:
            positional.append(token)
    if not positional:
        raise NetlistError(f"{path}:{number}: {tokens[0]}: no subcircuit or model name")
    return tokens[0], positional[:-1], positional[-1], params


def _device_values(path, number, name, params):
    values = {}
    for key, text in params.items():
        try:
            values[key] = spice_number(text)
        except ValueError:
            raise NetlistError(f"{path}:{number}: {name}: {key}={text} is not a number") from None
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{path}:{number}: {name}: no {key}=")
        if values[key] <= 0:
            raise NetlistError(f"{path}:{number}: {name}: {key}={params[key]} is not positive")
    return values


def _flatten(path, subckts, top):
    devices = []
    seen = set(top.ports)
    stages = []

    def walk(subckt, mapping, prefix, stage, trail):
        names = set()
        for number, tokens in subckt.cards:
            name, nodes, ref, params = _split_card(path, number, tokens)
            if name.lower() in names:
                raise NetlistError(f"{path}:{number}: instance {name} appears twice in {subckt.name}")
            names.add(name.lower())
            nets = [mapping.get(node, prefix + node) for node in nodes]
            seen.update(nets)

            if ref.lower().startswith(DEVICE_PREFIX):
                if "fet" not in ref.lower():
                    raise NetlistError(f"{path}:{number}: {name}: {ref} is not a MOS device")
                if len(nodes) != 4:
                    raise NetlistError(f"{path}:{number}: {name}: {ref} needs 4 nodes, found {len(nodes)}")
                values = _device_values(path, number, name, params)
                devices.append(Device(
                    name=prefix + name,
                    model=ref.lower(),
                    drain=nets[0],
                    gate=nets[1],
                    source=nets[2],
                    body=nets[3],
                    w=values.pop("w"),
                    l=values.pop("l"),
                    params=values,
                    stage=stage or "",
                ))
                continue

            child = subckts.get(ref.lower())
            if child is None:
                raise NetlistError(f"{path}:{number}: {name}: subcircuit {ref} is not defined")
            if child.name.lower() in trail:
                raise NetlistError(f"{path}:{number}: {name}: subcircuit {ref} instantiates itself")
            if params:
                raise NetlistError(f"{path}:{number}: {name}: parameters on subcircuit instances are not supported")
            if len(nodes) != len(child.ports):
                raise NetlistError(
                    f"{path}:{number}: {name}: {len(nodes)} nodes for the {len(child.ports)} ports of {child.name}"
                )
            if stage is None:
                stages.append(name)
            walk(child, dict(zip(child.ports, nets)), f"{prefix}{name}.", stage or name, trail | {child.name.lower()})

    walk(top, {}, "", None, {top.name.lower()})
    return devices, seen, stages


# cell

def _polarity(model):
    short = model[len(DEVICE_PREFIX):]
    if "nfet" in short:
        return "n"
    if "pfet" in short:
        return "p"
    return None


def _groups(devices):
    members = {}
    for device in devices:
        key = (device.model, device.gate, device.body, tuple(sorted((device.drain, device.source))))
        members.setdefault(key, []).append(device)

    bases = {key: f"{_polarity(key[0])}_{key[1]}_{key[3][0]}_{key[3][1]}" for key in members}
    taken = Counter(bases.values())
    groups = []
    for key, grouped in members.items():
        model, gate, body, channel = key
        name = bases[key]
        if taken[name] > 1:
            # parallel groups that differ only in model or body
            name += f"_{model[len(DEVICE_PREFIX):]}_{body}"
        touched = {gate, body, *channel}
        terminals = tuple(dict.fromkeys(net for net in (gate, *channel) if net not in RAILS))
        groups.append(Group(
            name=name,
            model=model,
            gate=gate,
            channel=channel,
            body=body,
            devices=tuple(grouped),
            terminals=terminals,
            rails=tuple(rail for rail in RAILS if rail in touched),
        ))
    return tuple(sorted(groups, key=lambda group: group.name))


def _build(path, subckts, cell):
    top = subckts.get(cell.lower())
    if top is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    devices, seen, stages = _flatten(path, subckts, top)
    where = f"{path}: cell {top.name}"
    if not devices:
        raise NetlistError(f"{where}: no devices")

    pins = tuple(top.ports)
    for net in sorted(seen):
        if net in RAILS and net not in pins:
            raise NetlistError(f"{where}: rail {net} is not a pin")

    roles = {net: Counter() for net in seen}
    for device in devices:
        if device.body not in RAILS:
            raise NetlistError(f"{where}: body of {device.name} is on {device.body}, which is not a rail")
        if _polarity(device.model) is None:
            raise NetlistError(f"{where}: model {device.model} of {device.name} is neither an nfet nor a pfet")
        roles[device.gate]["gate"] += 1
        roles[device.drain]["channel"] += 1
        roles[device.source]["channel"] += 1
        roles[device.body]["body"] += 1

    for net in sorted(seen):
        count = sum(roles[net].values())
        if net in pins and count == 0:
            raise NetlistError(f"{where}: pin {net} touches no device")
        if net not in pins and count < 2:
            raise NetlistError(f"{where}: net {net} is floating (one device terminal, no pin)")

    signals = [pin for pin in pins if pin not in RAILS]
    return Cell(
        name=top.name,
        path=str(path),
        pins=pins,
        inputs=tuple(pin for pin in signals if roles[pin]["channel"] == 0),
        outputs=tuple(pin for pin in signals if roles[pin]["channel"] > 0),
        rails=tuple(rail for rail in RAILS if rail in pins),
        inner=tuple(sorted(net for net in seen if net not in pins)),
        stages=tuple(stages),
        devices=tuple(devices),
        groups=_groups(devices),
    )


def read_cell(path, cell: str) -> Cell:
    return _build(str(path), _read_subckts(path), cell)


def kit_cell(cell: str, pdk_root: str | None = None, pdk: str | None = None) -> Cell:
    root = pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk"
    pdk = pdk or os.environ.get("PDK") or "sky130A"
    library, separator, _ = cell.partition("__")
    if not separator:
        raise NetlistError(f"cell name {cell} has no library prefix")
    path = Path(root) / pdk / "libs.ref" / library / "spice" / f"{library}.spice"
    if not path.is_file():
        raise KitError(f"kit {pdk}: no netlist of {library} at {path}")
    stat = path.stat()
    subckts = _read_subckts_cached(str(path), stat.st_mtime_ns, stat.st_size)
    if cell.lower() not in subckts:
        raise NetlistError(f"{path}: cell {cell} is not in kit {pdk}")
    return _build(str(path), subckts, cell)


# comparison

def _size(device):
    return (device.model, round(device.w, SIZE_DIGITS), round(device.l, SIZE_DIGITS))


def _size_label(size):
    model, w, l = size
    return f"{model} w={w:g} l={l:g}"


def _count_differences(label, own_devices, kit_devices):
    own_sizes = {}
    kit_sizes = {}
    for device in own_devices:
        own_sizes.setdefault(_size(device), []).append(device.name)
    for device in kit_devices:
        kit_sizes.setdefault(_size(device), []).append(device.name)

    lines = []
    for size in sorted(own_sizes.keys() | kit_sizes.keys()):
        own_names = own_sizes.get(size, [])
        kit_names = kit_sizes.get(size, [])
        if len(own_names) != len(kit_names):
            lines.append(
                f"{label} {_size_label(size)}: own has {len(own_names)} ({', '.join(own_names) or '-'}),"
                f" kit has {len(kit_names)} ({', '.join(kit_names) or '-'})"
            )
    return lines


def _refine(cells):
    # colour refinement over both cells at once so that colours are comparable
    colours = [
        {net: ("pin", net) if net in cell.pins else ("inner",) for net in cell.pins + cell.inner}
        for cell in cells
    ]
    classes = -1
    for _ in range(max(len(cell.inner) for cell in cells) + 2):
        signatures = []
        for cell, colour in zip(cells, colours):
            incidences = {net: [] for net in colour}
            for device in cell.devices:
                shape = (
                    _size(device),
                    colour[device.gate],
                    tuple(sorted((colour[device.drain], colour[device.source]))),
                    colour[device.body],
                )
                for net in dict.fromkeys((device.gate, device.drain, device.source, device.body)):
                    role = (
                        net == device.gate,
                        (net == device.drain) + (net == device.source),
                        net == device.body,
                    )
                    incidences[net].append((role, shape))
            signatures.append({net: (colour[net], tuple(sorted(incidences[net]))) for net in colour})
        palette = {signature: index for index, signature in enumerate(
            sorted({signature for table in signatures for signature in table.values()}, key=repr)
        )}
        colours = [{net: palette[signature] for net, signature in table.items()} for table in signatures]
        if len(palette) == classes:
            break
        classes = len(palette)
    return colours


def _connectivity(own, kit):
    if len(own.inner) != len(kit.inner):
        return [f"connectivity: own has {len(own.inner)} inner nets, kit has {len(kit.inner)}"]

    own_colour, kit_colour = _refine((own, kit))
    if Counter(own_colour[net] for net in own.inner) != Counter(kit_colour[net] for net in kit.inner):
        return ["connectivity: no renaming of inner nets maps the own devices onto the kit devices"]

    def shape(device, mapping):
        return (_size(device), mapping[device.gate], tuple(sorted((mapping[device.drain], mapping[device.source]))),
                mapping[device.body])

    target = Counter(shape(device, {net: net for net in kit.pins + kit.inner}) for device in kit.devices)
    order = sorted(own.inner, key=lambda net: (sum(kit_colour[k] == own_colour[net] for k in kit.inner), net))
    position = {net: index for index, net in enumerate(order)}
    pending = {net: [] for net in order}
    used = Counter()
    for device in own.devices:
        inner_nets = [net for net in (device.gate, device.drain, device.source, device.body) if net in position]
        if inner_nets:
            pending[max(inner_nets, key=position.get)].append(device)
        else:
            used[shape(device, {net: net for net in own.pins})] += 1
    if any(used[key] > target[key] for key in used):
        return ["connectivity: no renaming of inner nets maps the own devices onto the kit devices"]

    mapping = {net: net for net in own.pins}
    taken = set()
    steps = 0

    def search(index):
        nonlocal steps
        if index == len(order):
            return True
        net = order[index]
        for candidate in kit.inner:
            if candidate in taken or kit_colour[candidate] != own_colour[net]:
                continue
            steps += 1
            if steps > MATCH_STEPS:
                return None
            mapping[net] = candidate
            taken.add(candidate)
            added = [shape(device, mapping) for device in pending[net]]
            used.update(added)
            if all(used[key] <= target[key] for key in added):
                found = search(index + 1)
                if found is not False:
                    return found
            used.subtract(added)
            taken.discard(candidate)
            del mapping[net]
        return False

    found = search(0)
    if found is None:
        return [f"connectivity: no match of inner nets found within {MATCH_STEPS} steps"]
    if not found:
        return ["connectivity: no renaming of inner nets maps the own devices onto the kit devices"]
    return []


def compare_with_kit(own: Cell, kit: Cell) -> list[str]:
    differences = []

    own_only = [pin for pin in own.pins if pin not in kit.pins]
    kit_only = [pin for pin in kit.pins if pin not in own.pins]
    if own_only:
        differences.append(f"pins only in own: {' '.join(own_only)}")
    if kit_only:
        differences.append(f"pins only in kit: {' '.join(kit_only)}")
    if not own_only and not kit_only and own.pins != kit.pins:
        differences.append(f"pin order: own {' '.join(own.pins)}, kit {' '.join(kit.pins)}")
    if sorted(own.inputs) != sorted(kit.inputs):
        differences.append(f"inputs: own {' '.join(own.inputs) or '-'}, kit {' '.join(kit.inputs) or '-'}")
    if sorted(own.outputs) != sorted(kit.outputs):
        differences.append(f"outputs: own {' '.join(own.outputs) or '-'}, kit {' '.join(kit.outputs) or '-'}")

    differences += _count_differences("devices", own.devices, kit.devices)
    for pin in own.pins + tuple(kit_only):
        differences += _count_differences(
            f"pin {pin} gates",
            [device for device in own.devices if device.gate == pin],
            [device for device in kit.devices if device.gate == pin],
        )

    # a stack order or wiring difference only shows once sizes and pins agree
    if not differences:
        differences += _connectivity(own, kit)
    return differences
