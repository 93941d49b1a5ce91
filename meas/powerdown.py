"""Power-down current, device and rail voltages with the LO running, and turn-on settling."""

import itertools
import os
import pathlib
import re

import numpy as np

from meas import raw, spectrum
from meas.settle import CURRENT_FLOOR, CURRENT_TOLERANCE, settled_from

LO_FREQUENCY = 2.4e9
SKIP = 3e-9
MIN_PERIODS = 10
RUNS = ("hg", "lg", "pd")
GROUNDS = ("0", "gnd")

# KIT DEVICES
# These are leaves by name, even where a netlist carries a wrapper of the same name.
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
SKIPPED_ELEMENTS = "vibefghk"


class NetlistError(ValueError):
    pass


class Device:
    def __init__(self, name, model, terminals):
        self.name = name
        self.model = model
        self.terminals = terminals

    def pairs(self):
        for (label_a, node_a), (label_b, node_b) in itertools.combinations(self.terminals, 2):
            if node_a != node_b:
                yield f"{label_a}-{label_b}", node_a, node_b


# NETLIST READING
def _logical_lines(path, kit_root, top=True):
    path = pathlib.Path(path)
    if not path.exists():
        raise NetlistError(f"{path}: missing")
    physical = path.read_text(errors="replace").splitlines()
    if top:
        physical = physical[1:]
    joined = []
    for line in physical:
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with no line before it")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    lines = []
    in_control = False
    for original in joined:
        line = re.sub(r"\s*=\s*", "=", original.lower())
        card = line.split()[0]
        if card == ".control":
            in_control = True
        elif card == ".endc":
            in_control = False
        elif in_control or card == ".lib":
            continue
        elif card == ".end":
            break
        elif card in (".include", ".inc"):
            target = pathlib.Path(original.split(None, 1)[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if kit_root in target.resolve().parents:
                continue
            lines += _logical_lines(target, kit_root, top=False)
        else:
            lines.append(line)
    return lines


def read_netlist(path, kit_root):
    """Top-level element lines and subcircuit definitions of a deck and its local includes."""
    kit_root = pathlib.Path(kit_root).resolve()
    top = []
    subcircuits = {}
    globals_ = set(GROUNDS)
    current = None
    for line in _logical_lines(path, kit_root):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: subcircuit {tokens[1]} opens inside {current[0]}")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends with no subcircuit open")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif tokens[0] == ".global":
            globals_.update(tokens[1:])
        elif tokens[0].startswith("."):
            continue
        elif current is not None:
            current[2].append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0]} has no .ends")
    return top, subcircuits, globals_


# FLATTENING
def _leaf(name, model, nodes):
    if MOS_MODEL.match(model):
        if len(nodes) != 4:
            raise NetlistError(f"{name}: {model} has {len(nodes)} terminals, not 4")
        return Device(name, model, list(zip("dgsb", nodes)))
    if model in RESISTOR_MODELS:
        if len(nodes) != 3:
            raise NetlistError(f"{name}: {model} has {len(nodes)} terminals, not 3")
        return Device(name, model, list(zip(("1", "2", "bn"), nodes)))
    if model in CAPACITOR_MODELS:
        if len(nodes) != 2:
            raise NetlistError(f"{name}: {model} has {len(nodes)} terminals, not 2")
        return Device(name, model, list(zip(("plus", "minus"), nodes)))
    return Device(name, model, [(str(index + 1), node) for index, node in enumerate(nodes)])


def flatten(elements, subcircuits, globals_, prefix="", mapping=None, depth=0):
    """Every leaf device under a list of element lines, with hierarchical instance and node names."""
    if depth > 50:
        raise NetlistError(f"{prefix}: subcircuits nest more than 50 deep")
    mapping = mapping or {}

    def node(local):
        if local in mapping:
            return mapping[local]
        if local in globals_:
            return "0" if local in GROUNDS else local
        return prefix + local

    devices = []
    for tokens in elements:
        name = prefix + tokens[0]
        letter = tokens[0][0]
        if letter in SKIPPED_ELEMENTS:
            continue
        if letter == "x":
            fields = [token for token in tokens[1:] if "=" not in token and token != "params:"]
            if len(fields) < 2:
                raise NetlistError(f"{name}: instance with no nodes")
            model, nodes = fields[-1], [node(local) for local in fields[:-1]]
            if model in subcircuits and not MOS_MODEL.match(model) \
                    and model not in RESISTOR_MODELS + CAPACITOR_MODELS:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{name}: {len(nodes)} nodes for {model}, which has {len(ports)} ports")
                devices += flatten(body, subcircuits, globals_, name + ".", dict(zip(ports, nodes)),
                                   depth + 1)
            else:
                devices.append(_leaf(name, model, nodes))
        elif letter == "m":
            if len(tokens) < 6:
                raise NetlistError(f"{name}: MOS line too short")
            devices.append(Device(name, tokens[5], list(zip("dgsb", map(node, tokens[1:5])))))
        elif letter in "rcld":
            if len(tokens) < 3:
                raise NetlistError(f"{name}: element with fewer than two nodes")
            devices.append(Device(name, letter, [("1", node(tokens[1])), ("2", node(tokens[2]))]))
        else:
            raise NetlistError(f"{name}: element kind '{letter}' is not read")
    return devices


def cell_devices(path, cell, kit_root):
    """Devices of the one top-level instance of a cell, and the nodes on its vdd and vss ports."""
    top, subcircuits, globals_ = read_netlist(path, kit_root)
    if cell not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    ports = subcircuits[cell][0]
    for rail in ("vdd", "vss"):
        if rail not in ports:
            raise NetlistError(f"{cell} has no {rail} port")
    instances = [tokens for tokens in top if tokens[0][0] == "x"
                 and [t for t in tokens if "=" not in t][-1] == cell]
    if len(instances) != 1:
        raise NetlistError(f"{path}: {len(instances)} top-level instances of {cell}, not one")
    devices = flatten(instances, subcircuits, globals_)
    fields = [token for token in instances[0][1:] if "=" not in token]
    rails = dict(zip(ports, fields[:-1]))
    rails = {rail: "0" if rails[rail] in GROUNDS else rails[rail] for rail in ("vdd", "vss")}
    if not devices:
        raise NetlistError(f"{path}: {cell} holds no devices")
    return devices, rails


# WAVEFORMS
class Waves:
    def __init__(self, plot, start, stop):
        time = plot.scale.real
        if time[-1] < stop or time[0] > start:
            raise ValueError(f"{plot.name}: run of {time[-1]:g} s does not cover {start:g} to {stop:g} s")
        self.plot = plot
        self.inside = (time >= start) & (time <= stop)
        self.time = time[self.inside]

    def __getitem__(self, node):
        if node == "0":
            return np.zeros(self.time.size)
        return self.plot[f"v({node})"].real[self.inside]


def lo_window(plot):
    time = plot.scale.real
    periods = int(np.floor((time[-1] - SKIP) * LO_FREQUENCY + 1e-6))
    if periods < MIN_PERIODS:
        raise ValueError(f"{plot.name}: {periods} LO periods after {SKIP:g} s, fewer than {MIN_PERIODS}")
    return SKIP, SKIP + periods / LO_FREQUENCY, periods


def device_voltages(devices, waves):
    """(voltage, device, terminal pair) of every device, largest first."""
    nodes = sorted({node for device in devices for _, node in device.terminals})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.array([waves[node] for node in nodes])
    found = []
    for device in devices:
        for pair, node_a, node_b in device.pairs():
            voltage = float(np.max(np.abs(matrix[index[node_a]] - matrix[index[node_b]])))
            found.append((voltage, device.name, pair))
    if not found:
        raise ValueError("no device has two distinct terminals")
    return sorted(found, key=lambda entry: -entry[0])


def rail_excursions(devices, waves, rails):
    """(volts beyond a rail, node, side) of every node of the cell, largest first."""
    vdd = waves[rails["vdd"]]
    vss = waves[rails["vss"]]
    found = []
    for node in sorted({node for device in devices for _, node in device.terminals}):
        voltage = waves[node]
        found.append((float(np.max(voltage - vdd)), node, "above vdd"))
        found.append((float(np.max(vss - voltage)), node, "below vss"))
    return sorted(found, key=lambda entry: -entry[0])


def junction_bias(devices, waves):
    """(forward volts, device, junction) of every MOS drain and source to its bulk, largest first."""
    found = []
    for device in devices:
        labels = dict(device.terminals)
        if list(labels) != list("dgsb"):
            continue
        if "pmos" in device.model:
            sign = 1.0
        elif "nmos" in device.model:
            sign = -1.0
        else:
            raise NetlistError(f"{device.name}: polarity of model {device.model} is not known")
        for terminal in "ds":
            forward = sign * (waves[labels[terminal]] - waves[labels["b"]])
            found.append((float(np.max(forward)), device.name, f"{terminal}-b"))
    if not found:
        raise ValueError("no MOS device to check the junctions of")
    return sorted(found, key=lambda entry: -entry[0])


def supply_current(plot, start, stop):
    return spectrum.average(plot.scale.real, -plot["i(vdd)"].real, start, stop)


# TURN-ON
def turn_on_time(time, current, enable, reference_time, reference_current, vdd, floor):
    """Time from the en edge until the current stays within 1% of the enabled run, or the run length.

    The enabled run starts from its own operating point. A settled point must also carry at
    least the floor current, so a circuit that never turns on cannot agree with a reference
    that is dead too.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    enable = np.asarray(enable, dtype=float)
    if not (time.shape == current.shape == enable.shape) or time.size < 2:
        raise ValueError("turn-on run: time, current and en must be vectors of one length")
    if reference_time[-1] < time[-1]:
        raise ValueError("the enabled run is shorter than the turn-on run")
    if floor <= 0 or vdd <= 0:
        raise ValueError("floor and vdd must be positive")
    threshold = 0.5 * vdd
    if enable[0] >= threshold or enable[-1] <= threshold:
        raise ValueError("en does not rise through vdd/2 in the turn-on run")
    rising = int(np.flatnonzero(enable >= threshold)[0])
    edge = float(np.interp(threshold, enable[rising - 1:rising + 1], time[rising - 1:rising + 1]))
    target = np.interp(time, reference_time, reference_current)
    good = (np.abs(current - target) <= CURRENT_TOLERANCE * np.abs(target)) & (current >= floor)
    settled = settled_from(time, good, edge)
    return float(time[-1]) if settled is None else settled - edge


def current_margin(current, floor_ma):
    """Enabled supply current over the settling floor, in percent."""
    if floor_ma <= 0 or not np.isfinite(current):
        raise ValueError(f"current {current} A against a floor of {floor_ma} mA")
    return 100.0 * (1e3 * current / floor_ma - 1.0)


# MEASUREMENT
def measure(parser):
    parser.add_argument("--deck", default="run.sp")
    parser.add_argument("--cell", default="orobal")
    parser.add_argument("--budget-hg-ma", type=float, required=True)
    parser.add_argument("--budget-lg-ma", type=float, required=True)
    parser.add_argument("--kit-root", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    options = parser.parse_args()
    if options.vdd is None:
        raise ValueError("no supply voltage (SIGNOFF_VDD or --vdd)")
    devices, rails = cell_devices(options.dir / options.deck, options.cell, options.kit_root)
    print(f"netlist: {len(devices)} devices of {options.cell} from {options.dir / options.deck}")

    figures = {}
    excursions = []
    junctions = []
    for run in RUNS:
        plot = raw.single(options.dir / f"{run}.raw")
        start, stop, periods = lo_window(plot)
        waves = Waves(plot, start, stop)
        voltages = device_voltages(devices, waves)
        for voltage, device, pair in voltages[:3]:
            print(f"{run}: {voltage:.4f} V across {device} ({pair})")
        figures[f"vmax_{run}_v"] = voltages[0][0]
        worst = rail_excursions(devices, waves, rails)[0]
        print(f"{run}: largest rail excursion {1e3 * worst[0]:.2f} mV {worst[2]} at {worst[1]}")
        excursions.append((worst[0], run))
        junction = junction_bias(devices, waves)[0]
        print(f"{run}: largest junction forward bias {1e3 * junction[0]:.2f} mV at {junction[1]} ({junction[2]})")
        junctions.append((junction[0], run))
        if run == "pd":
            current = supply_current(plot, start, stop)
            if not np.isfinite(current) or current <= 0:
                raise ValueError(f"power-down supply current {current} A is not a drawn current")
            print(f"pd: supply current over {periods} LO periods from {1e9 * start:g} ns")
            figures["idd_pd_ua"] = 1e6 * current
    figures["rail_excess_mv"] = 1e3 * max(excursions)[0]
    print(f"rail excursion worst in {max(excursions)[1]}")
    figures["junction_forward_mv"] = 1e3 * max(junctions)[0]
    print(f"junction forward bias worst in {max(junctions)[1]}")

    print("turn-on: LO held at DC (lop 1 V, lon 0 V), judged against a run that starts enabled")
    for mode, budget in (("hg", options.budget_hg_ma), ("lg", options.budget_lg_ma)):
        on = raw.single(options.dir / f"on_{mode}.raw")
        reference = raw.single(options.dir / f"ref_{mode}.raw")
        settled = turn_on_time(on.scale.real, -on["i(vdd)"].real, on["v(en)"].real,
                               reference.scale.real, -reference["i(vdd)"].real,
                               options.vdd, CURRENT_FLOOR * 1e-3 * budget)
        final = -reference["i(vdd)"].real[-1]
        floor = CURRENT_FLOOR * budget
        state = "never settled, run length" if settled == on.scale.real[-1] else "settled"
        print(f"turn-on {mode}: {state} {1e9 * settled:.1f} ns, enabled current {1e3 * final:.3f} mA "
              f"against a floor of {floor:.3f} mA")
        figures[f"turnon_{mode}_ns"] = 1e9 * settled
        figures[f"margin_{mode}_pct"] = current_margin(final, floor)
    return figures


if __name__ == "__main__":
    from meas.run import main
    main(measure, __doc__)
