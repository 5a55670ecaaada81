#!/usr/bin/env python3
import dataclasses
import re

import numpy as np

from spicedata import DataError, about, Parser, Table, check_operating_point, read_lines, run

NOISE_BAND = (10.0, 10e3)  # Hz, where white + flicker/f is fitted
NOISE_FIT_ERROR = 0.3
BREAKDOWN_ERROR = 0.01  # the contributions must add up to the output density within this share of its power

PAIR_DRAINS = ("oip", "oin", "ofp", "ofn")
CLASSES = ("chopped", "tail", "unchopped")
MOS_MODEL = re.compile(r"sg13_(hv|lv)_[np]mos")
RESISTOR_MODELS = ("rhigh", "rppd", "rsil")
CAPACITOR_MODELS = ("cap_cmim", "cap_rfcmim")
FLICKER_TERM = re.compile(r"flicker|1/f|1overf")
SUMMARY_VECTORS = ("frequency", "inoise_spectrum", "onoise_spectrum")


def density_at(frequency, spectrum, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"{at:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def filter_density(table, frequency, columns, at):
    """Input-referred density of the named output contributions; each must be there and nonzero."""
    gain = density_at(frequency, table.real("onoise_spectrum"), at) / density_at(frequency, table.real("inoise_spectrum"), at)
    parts = []
    for column in columns:
        spectrum = table.real(column)
        if np.any(spectrum <= 0):
            raise DataError(f"{column} makes no noise, so the filter is missing from the breakdown")
        parts.append(density_at(frequency, spectrum, at))
    return float(np.sqrt(np.sum(np.square(parts)))) / gain


def fit_noise(frequency, density, band=NOISE_BAND):
    """White floor (V^2/Hz) and flicker coefficient (V^2) of density^2 = white + flicker/f over band."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.min() > band[0] * (1 + 1e-6) or frequency.max() < band[1] * (1 - 1e-6):
        raise DataError(f"the spectrum covers {frequency.min():g} to {frequency.max():g} Hz, not {band[0]:g} to {band[1]:g} Hz")
    if np.any(density <= 0):
        raise DataError("the noise density must be positive")
    inside = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    power = density[inside] ** 2

    # relative errors, so that the floor weighs as much as the flicker end
    matrix = np.column_stack((1 / power, 1 / (frequency[inside] * power)))
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones(len(power)), rcond=None)
    if not (white > 0 and flicker >= 0):
        raise DataError(f"the fit gives a white floor of {white:g} V2/Hz and a flicker coefficient of {flicker:g} V2")
    error = float(np.max(np.abs((white + flicker / frequency[inside]) / power - 1)))
    if error > NOISE_FIT_ERROR:
        raise DataError(f"white + flicker/f misses the density by {100 * error:.2g} % in power")
    return float(white), float(flicker)


# ASCII RAW FILE
def read_raw(name):
    """Vector names and values of the one real plot in an ngspice ASCII raw file.

    The names are tab-separated there, so the contributions whose names hold spaces survive,
    which wrdata does not allow. Names may repeat, so they are kept in file order.
    """
    path, lines = read_lines(name)
    with about(path):
        if not lines:
            raise DataError("the file is empty")
        header = {}
        index = 0
        while index < len(lines) and lines[index].strip() != "Variables:":
            key, colon, value = lines[index].partition(":")
            if not colon:
                raise DataError(f"line {index + 1}: '{lines[index].strip()}' is not a header line")
            header[key.strip()] = value.strip()
            index += 1
        if index == len(lines):
            raise DataError("no 'Variables:' line, so this is not an ASCII raw file")
        if "Spectral Density" not in header.get("Plotname", ""):
            raise DataError(f"the plot is '{header.get('Plotname', '')}', not the noise spectral density")
        if header.get("Flags") != "real":
            raise DataError(f"flags '{header.get('Flags')}', a real plot is expected")
        try:
            count, points = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise DataError("the numbers of variables and points are missing") from None
        if count < 2 or points < 2:
            raise DataError(f"{count} variables and {points} points are too few")

        names = []
        for number in range(count):
            fields = lines[index + 1 + number].strip("\r\n").split("\t") if index + 1 + number < len(lines) else []
            if len(fields) < 4 or fields[1].strip() != str(number):
                raise DataError(f"variable {number} is missing or garbled")
            names.append(fields[2].strip().lower())
        index += 1 + count
        if index >= len(lines) or lines[index].strip() != "Values:":
            raise DataError("no 'Values:' line after the variables")

        words = " ".join(lines[index + 1:]).split()
        if len(words) != points * (count + 1):
            raise DataError(f"{len(words)} values for {points} points of {count} variables")
        try:
            values = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise DataError("a value is not a number") from None
        if not np.array_equal(values[:, 0], np.arange(points)):
            raise DataError("the points are not numbered in order")
        if not np.all(np.isfinite(values)):
            raise DataError("the values contain NaN or infinite numbers")
        if names[0] != "frequency":
            raise DataError(f"the first vector is '{names[0]}', not frequency")
    return path, names, values[:, 1:]


# NETLIST
@dataclasses.dataclass
class Device:
    path: tuple                 # instance names from the flattened cell down
    kind: str                   # mos, resistor, capacitor or other
    nodes: tuple                # nets in the flattened cell's names

    def channel(self):
        """Drain and source: an extracted netlist gives them in either order."""
        return {self.nodes[0], self.nodes[2]}


def netlist_cells(text):
    """Port lists and element lines of every subcircuit, continuation lines joined, lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise DataError("the netlist begins with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells, current = {}, None
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise DataError(f"subcircuit {current} is not closed before .subckt {words[1:2]}")
            if len(words) < 2:
                raise DataError("a .subckt line names no subcircuit")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise DataError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            cells[current][1].append(words)
    if current is not None:
        raise DataError(f"subcircuit {current} is not closed")
    return cells


def flatten(text, cell):
    """Every noisy primitive inside cell, with nets named as in cell (inner nets prefixed by their instance path)."""
    cells = netlist_cells(text)
    if cell not in cells:
        raise DataError(f"the netlist has no subcircuit {cell}")
    devices = []

    def expand(name, nets, path, depth):
        if depth > 20:
            raise DataError(f"subcircuit {name} instantiates itself")
        ports, elements = cells[name]
        if len(ports) != len(nets):
            raise DataError(f"{'.'.join(path) or name}: {len(nets)} nets for the {len(ports)} ports of {name}")
        mapping = dict(zip(ports, nets))

        def net(word):
            if word in mapping:
                return mapping[word]
            return word if word in ("0", "gnd") or not path else ".".join(path) + "." + word

        for words in elements:
            instance = words[0]
            plain = [word for word in words[1:] if "=" not in word]
            if instance.startswith("x"):
                if len(plain) < 2:
                    raise DataError(f"instance {instance} of {name} has no nets")
                model, nodes = plain[-1], [net(word) for word in plain[:-1]]
                if model in cells:
                    expand(model, nodes, path + (instance,), depth + 1)
                    continue
                if MOS_MODEL.fullmatch(model) and len(nodes) == 4:
                    kind = "mos"
                elif model in RESISTOR_MODELS and len(nodes) >= 2:
                    kind = "resistor"
                elif model in CAPACITOR_MODELS:
                    kind = "capacitor"
                else:
                    kind = "other"
            else:
                letter = instance[0]
                kind = {"m": "mos", "r": "resistor", "c": "capacitor"}.get(letter, "other")
                nodes = [net(word) for word in plain[:4 if kind == "mos" else 2]]
                if len(nodes) < (4 if kind == "mos" else 2):
                    raise DataError(f"element {instance} of {name} has too few nets")
            devices.append(Device(path + (instance,), kind, tuple(nodes)))

    expand(cell, cells[cell][0], (), 0)
    return cells[cell][0], devices


# DEVICE CLASSES
def classify(devices, pair_drains, source_drains, ports=()):
    """Chopped, tail or unchopped for each device path.

    Chopped are the pair devices (channel on a pair drain net), the summing-node sources (channel
    on source_drains) and the resistors in series with those sources; tail are the devices on a
    pair's source net; every other device is unchopped.
    """
    pair_drains, source_drains = set(pair_drains), set(source_drains)
    transistors = [device for device in devices if device.kind == "mos"]
    pairs = [device for device in transistors if device.channel() & pair_drains]
    sources = [device for device in transistors if device not in pairs and device.channel() & source_drains]
    pair_sources = set().union(*(device.channel() - pair_drains for device in pairs))
    tails = [device for device in transistors
             if device not in pairs and device not in sources and device.channel() & pair_sources]
    for name, found in (("pair", pairs), ("summing-node source", sources), ("tail", tails)):
        if not found:
            raise DataError(f"no {name} device found (pair drains {' '.join(sorted(pair_drains))}, "
                            f"source drains {' '.join(sorted(source_drains))})")
    found_drains = set().union(*(device.channel() for device in pairs)) & pair_drains
    if found_drains != pair_drains:
        raise DataError(f"no pair device drains {' '.join(sorted(pair_drains - found_drains))}")

    # DEGENERATION CHAINS
    # followed from each source's far end through nets that hold resistor ends and wiring capacitance alone
    touching = {}
    for device in devices:
        for node in device.nodes:
            touching.setdefault(node, []).append(device)
    blocked = set(ports) | {"0", "gnd"}
    frontier = [node for device in sources for node in device.channel() - source_drains if node not in blocked]
    seen, degeneration = set(frontier), []
    while frontier:
        node = frontier.pop()
        for device in touching.get(node, []):
            if device.kind != "resistor" or node not in device.nodes[:2] or device in degeneration:
                continue
            degeneration.append(device)
            other = device.nodes[1] if device.nodes[0] == node else device.nodes[0]
            inner = all(neighbour.kind == "capacitor" or (neighbour.kind == "resistor" and other in neighbour.nodes[:2])
                        for neighbour in touching[other])
            if other not in seen and other not in blocked and inner:
                seen.add(other)
                frontier.append(other)

    classes = {device.path: "unchopped" for device in devices}
    for device in pairs + sources + degeneration:
        classes[device.path] = "chopped"
    for device in tails:
        classes[device.path] = "tail"
    return classes


def source_drain_nets(ports):
    """The D side of the chopped core (DP, DN), or the summing nodes of a core without chopper C."""
    ports = set(ports)
    for candidates in (("dp", "dn"), ("sump", "sumn")):
        if ports.issuperset(candidates):
            return candidates
    raise DataError("the core has neither DP/DN nor SUMP/SUMN ports")


def core_classes(netlist, cell="core"):
    path, lines = read_lines(netlist)
    with about(path):
        ports, devices = flatten("".join(lines), cell)
        missing = [name for name in PAIR_DRAINS if name not in ports]
        if missing:
            raise DataError(f"subcircuit {cell} has no port {' '.join(missing).upper()}")
        return classify(devices, PAIR_DRAINS, source_drain_nets(ports), ports)


# BREAKDOWN
def breakdown(names, values, classes, instance):
    """Input-referred power of each class, total and flicker part, from the contributions of a noise plot.

    Returns frequency and {class: (power, flicker power)} in V^2/Hz. The devices of classes sit
    inside instance; every device outside it is unchopped.
    """
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for name in SUMMARY_VECTORS:
        if name not in columns:
            raise DataError(f"no vector {name}")
    frequency = values[:, columns["frequency"][0]]
    output = values[:, columns["onoise_spectrum"][0]]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(values[:, columns["inoise_spectrum"][0]] <= 0):
        raise DataError("frequencies must rise and the input density must be positive")
    gain = output / values[:, columns["inoise_spectrum"][0]]

    # DEVICE TOTALS AND THEIR TERMS
    # a term is named after its device's total with a suffix
    totals, terms = [], {}
    for name in columns:
        if name in SUMMARY_VECTORS:
            continue
        cuts = [match.start() for match in re.finditer("_", name)]
        parent = next((name[:cut] for cut in reversed(cuts) if name[:cut] in columns and name[:cut] not in SUMMARY_VECTORS), None)
        if parent is None:
            totals.append(name)
        else:
            terms.setdefault(parent, []).append(name)

    keys = {".".join((instance,) + path): label for path, label in classes.items()}
    power = {label: np.zeros_like(frequency) for label in CLASSES}
    flicker = {label: np.zeros_like(frequency) for label in CLASSES}
    for name in totals:
        if not name.startswith("onoise_"):
            raise DataError(f"vector {name} is neither a total nor a contribution")
        parts = name[len("onoise_"):].split(".")
        label = next((keys[".".join(parts[1:end])] for end in range(len(parts), 1, -1)
                      if ".".join(parts[1:end]) in keys), None)
        if label is None:
            if len(parts) > 1 and parts[1] == instance:
                raise DataError(f"{name} belongs to no device of the netlist's core")
            label = "unchopped"
        power[label] += values[:, columns[name][0]] ** 2
        for term in terms.get(name, []):
            if FLICKER_TERM.search(term[len(name):]):
                flicker[label] += np.sum(values[:, columns[term]] ** 2, axis=1)

    total = sum(power.values())
    error = float(np.max(np.abs(total / output ** 2 - 1)))
    if error > BREAKDOWN_ERROR:
        raise DataError(f"the contributions miss the output density by {100 * error:.2g} % in power")
    return frequency, {label: (power[label] / gain ** 2, flicker[label] / gain ** 2) for label in CLASSES}


def split(raw, netlist, instance="xdut", cell="core"):
    """White floor and flicker coefficient of the chopped and the unchopped class, and the tail's power."""
    path, names, values = read_raw(raw)
    classes = core_classes(netlist, cell)
    with about(path):
        return breakdown(names, values, classes, instance)


def measure(argv):
    parser = Parser(prog="noise_density.py")
    parser.add_argument("file")
    parser.add_argument("--at", type=float, default=1e3, help="frequency (Hz)")
    parser.add_argument("--op", help="servoed operating point, 'name = value' lines in mV")
    parser.add_argument("--limit-mv", type=float, default=50)
    parser.add_argument("--filter", nargs="+", default=[], metavar="COLUMN",
                        help="output noise of the filter resistors, reported input-referred")
    parser.add_argument("--split", metavar="RAW", help="ASCII raw file of the same noise plot, for the flicker of "
                        "the chopped and the unchopped devices")
    parser.add_argument("--netlist", default="cells.spice", help="netlist holding the core (with --split)")
    parser.add_argument("--instance", default="xdut", help="the core's instance in the deck (with --split)")
    args = parser.parse_args(argv)

    if args.op:
        check_operating_point(args.op, args.limit_mv)

    table = Table(args.file)
    frequency = table.increasing_scale()
    spectrum = table.real("inoise_spectrum")
    if frequency[0] <= 0 or np.any(spectrum <= 0):
        raise DataError(f"{table.path}: frequencies and noise densities must be positive")
    with about(table.path):
        density = density_at(frequency, spectrum, args.at)
        figures = [("vn_1k_nv", 1e9 * density)]
        if args.filter:
            figures.append(("vn_filter_nv", 1e9 * filter_density(table, frequency, args.filter, args.at)))

    if args.split:
        frequency, classes = split(args.split, args.netlist, args.instance)
        with about(args.split):
            for label in ("chopped", "unchopped"):
                _, coefficient = fit_noise(frequency, np.sqrt(classes[label][0]))
                figures.append((f"flicker_{label}_v2", coefficient))
    return figures


if __name__ == "__main__":
    run(measure)
