"""Largest voltage across any transistor or MIM capacitor of a whole-circuit run."""
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waves import MeasureError, finite_table

NETLIST = "run.sp"
WAVES = "stress.dat"
NODE_SCRIPT = "stress_nodes.cmd"
NODE_VARIABLE = "stress_nodes"

# kit devices and their terminals, in netlist order
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__nfet_01v8_lvt": ("d", "g", "s", "b"),
    "sky130_fd_pr__pfet_01v8": ("d", "g", "s", "b"),
    "sky130_fd_pr__cap_mim_m3_1": ("c0", "c1"),
}
FET_TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}

# bench elements that carry no device of the kit
PASSIVE = set("bcefghiklrsvw")

# the macro under test; the bench's own devices are left out
DUT = "xdut."
FIGURE_NODES = {"vout_max_v": "vout", "vb_max_v": "xdut.vb"}
LISTED = 12          # pairs of nets printed, worst first


class NetlistError(MeasureError):
    """The netlist cannot be read into devices and nets."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple     # (terminal, net) pairs


@dataclass(frozen=True)
class Stress:
    volts: float
    device: Device
    pair: tuple     # (terminal, terminal)
    time: float


# NETLIST READING

def logical_lines(path, title=False):
    """Lines of a SPICE file, comments removed and continuations joined.

    With title, the first line is the deck's title and is skipped.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if title and number == 1:
            continue
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path} line {number}: continuation without a line")
            place, previous = lines[-1]
            lines[-1] = (place, previous + " " + line[1:].strip())
        else:
            lines.append((f"{path} line {number}", line))
    return lines


def kit_file(path):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(path).is_absolute() and Path(path).resolve().is_relative_to(Path(kit).resolve())


def expanded_lines(path, roots, title=False):
    """Lines of a deck with its own includes read in place; the kit's model files are skipped.

    A relative include is looked up beside the file that names it, then in each of roots.
    The control block is dropped, and names are folded to lower case as ngspice does.
    """
    result = []
    in_control = False
    for place, line in logical_lines(path, title):
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"") if len(line.split()) > 1 else ""
            if not name:
                raise NetlistError(f"{place}: include without a file")
            if kit_file(name):
                continue
            found = [Path(folder, name) for folder in (Path(path).parent, *roots)
                     if Path(folder, name).is_file()]
            if not found:
                raise NetlistError(f"{place}: included file {name} not found")
            result += expanded_lines(found[0], roots)
        elif word == ".lib":
            if len(line.split()) < 3 or not kit_file(line.split()[1].strip("'\"")):
                raise NetlistError(f"{place}: only the kit's libraries may be called: {line}")
        elif word == ".end":
            break
        else:
            result.append((place, line.lower()))
    return result


def tokens(line):
    """Words of an element line, with "key = value" joined and braces kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    words, depth, current = [], 0, ""
    for character in line:
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        if character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if current:
        words.append(current)
    return words


def split_instance(place, words):
    """Instance name, nets and subcircuit or model of an X or M line."""
    positional = [word for word in words if "=" not in word]
    if any("=" in word for word in words[:len(positional)]):
        raise NetlistError(f"{place}: a parameter stands before a net: {' '.join(words)}")
    if len(positional) < 3:
        raise NetlistError(f"{place}: too few words for an instance: {' '.join(words)}")
    for word in words[len(positional):]:
        key, value = word.split("=", 1)
        if not key or not value or "=" in value:
            raise NetlistError(f"{place}: garbled parameter {word}")
    return positional[0], positional[1:-1], positional[-1]


def read_netlist(path, roots=()):
    """Subcircuit definitions and top-level lines of a deck."""
    subcircuits = {}
    top = []
    current = None
    for place, line in expanded_lines(path, roots, title=True):
        words = tokens(line)
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{place}: subcircuit inside {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{place}: subcircuit without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"{place}: .ends without .subckt")
            name, ports, body = current
            if name in subcircuits:
                raise NetlistError(f"{place}: subcircuit {name} defined twice")
            subcircuits[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append((place, words))
        else:
            top.append((place, words))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current[0]} has no .ends")
    return subcircuits, top


def flatten(subcircuits, top):
    """Every kit transistor and MIM capacitor, with hierarchical net names as ngspice gives them."""
    global_nets = set(GROUND)
    for place, words in top:
        if words[0] == ".global":
            global_nets.update(words[1:])
    devices = []

    def walk(lines, prefix, mapping, stack):
        def net(name):
            if name in global_nets:
                return name
            if name in mapping:
                return mapping[name]
            return prefix + name

        for place, words in lines:
            letter = words[0][0]
            if letter in ".*":
                continue
            if letter == "x":
                name, nets, model = split_instance(place, words)
                if model in DEVICES:
                    terminals = DEVICES[model]
                    if len(nets) != len(terminals):
                        raise NetlistError(f"{place}: {model} takes {len(terminals)} nets, "
                                           f"{len(nets)} given")
                    devices.append(Device(prefix + name, model,
                                          tuple(zip(terminals, map(net, nets)))))
                elif model in subcircuits:
                    ports, body = subcircuits[model]
                    if len(nets) != len(ports):
                        raise NetlistError(f"{place}: {model} has {len(ports)} ports, "
                                           f"{len(nets)} given")
                    if model in stack:
                        raise NetlistError(f"{place}: {model} instantiates itself")
                    walk(body, f"{prefix}{name}.", dict(zip(ports, map(net, nets))),
                         stack + (model,))
                else:
                    raise NetlistError(f"{place}: unknown subcircuit or device {model}")
            elif letter == "m":
                name, nets, model = split_instance(place, words)
                if len(nets) != 4:
                    raise NetlistError(f"{place}: a transistor takes 4 nets, {len(nets)} given")
                devices.append(Device(prefix + name, model,
                                      tuple(zip(FET_TERMINALS, map(net, nets)))))
            elif letter not in PASSIVE:
                raise NetlistError(f"{place}: cannot read {' '.join(words)}")

    walk(top, "", {}, ())
    if not devices:
        raise NetlistError("the netlist holds no transistor or MIM capacitor")
    return devices


def devices_of(path, roots=(), under=""):
    """Devices of a deck whose instance names begin with under."""
    devices = [device for device in flatten(*read_netlist(path, roots))
               if device.name.startswith(under)]
    if not devices:
        raise NetlistError(f"{path}: no transistor or MIM capacitor under {under or 'the top'}")
    return devices


def nodes_of(devices):
    """Nets on a device terminal, ground left out."""
    return sorted({net for device in devices for _, net in device.nets} - GROUND)


# WAVEFORMS

def load_waves(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; names map to columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no header line starting with time")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in header]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector is written twice")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} columns, "
                               f"expected {len(names)}")
    data = finite_table(rows, path)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time falls")
    return {name: data[:, index] for index, name in enumerate(names)}


# STRESS

def pairs(device):
    nets = device.nets
    return [(nets[first], nets[second]) for first in range(len(nets))
            for second in range(first + 1, len(nets))]


def stresses(devices, waves):
    """The largest voltage between any two terminals of each device, largest first."""
    time = waves["time"]
    missing = sorted({net for device in devices for _, net in device.nets
                      if net not in GROUND and net not in waves})
    if missing:
        shown = ", ".join(missing[:5]) + (", ..." if len(missing) > 5 else "")
        raise MeasureError(f"{len(missing)} device nets are not in the waveform: {shown}")
    ground = np.zeros_like(time)
    worst = []
    for device in devices:
        found = None
        for (first, net_a), (second, net_b) in pairs(device):
            difference = np.abs(waves.get(net_a, ground) - waves.get(net_b, ground))
            index = int(np.argmax(difference))
            if found is None or difference[index] > found.volts:
                found = Stress(float(difference[index]), device, (first, second),
                               float(time[index]))
        worst.append(found)
    return sorted(worst, key=lambda stress: -stress.volts)


def distinct(ranked):
    """The first device of each pair of nets, so that devices sharing a node are listed once."""
    seen, kept = set(), []
    for stress in ranked:
        nets = dict(stress.device.nets)
        key = frozenset(nets[terminal] for terminal in stress.pair)
        if key not in seen:
            seen.add(key)
            kept.append(stress)
    return kept


def describe(stress):
    nets = dict(stress.device.nets)
    first, second = stress.pair
    return (f"{stress.device.name} ({stress.device.model}) {first}-{second}: "
            f"{nets[first]} to {nets[second]}, {stress.volts:.3f} V at "
            f"{stress.time * 1e6:.2f} us")


def figures(netlist, waves_path, roots=(), under=""):
    devices = devices_of(netlist, roots, under)
    waves = load_waves(waves_path)
    ranked = stresses(devices, waves)
    values = {"vmax_v": ranked[0].volts}
    for figure, node in FIGURE_NODES.items():
        if node in waves:
            values[figure] = float(np.max(waves[node]))
    return values, ranked


# ENTRY POINTS

def write_node_script(netlist, path, roots=(), under=""):
    """ngspice script that sets stress_nodes to every device net, for `save` and `wrdata`."""
    nodes = nodes_of(devices_of(netlist, roots, under))
    Path(path).write_text(f"*ng_script\n.control\nset {NODE_VARIABLE} = ( "
                          + " ".join(nodes) + " )\n.endc\n")
    return len(nodes)


def main(argv):
    roots = [os.environ.get("ROOT", os.getcwd())]
    try:
        if argv[:1] == ["--nodes"]:
            count = write_node_script(NETLIST, NODE_SCRIPT, roots, DUT)
            print(f"stress: {count} device nets to save")
            return 0
        folder = os.environ.get("SIGNOFF_DIR", ".")
        values, ranked = figures(os.path.join(folder, NETLIST), os.path.join(folder, WAVES),
                                 [folder, *roots], DUT)
    except MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"stress worst device: {describe(ranked[0])}")
    for stress in distinct(ranked)[1:LISTED]:
        print(f"stress next: {describe(stress)}")
    print(f"stress: {len(ranked)} devices checked")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
