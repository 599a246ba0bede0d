"""IM3 and noise by device"""

import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from spicelib import RawRead

from . import ip3
from . import spec as speclib
from . import spice
from .spice import joined
from .wiring import read_text as read_named

CELL = "gnss_lna"
TOP = "x1"
LIMITS = "signoff/gnss_lna.limits.toml"
SCHEMATIC = "build/gnss_lna/gnss_lna.spice"
IP3_BENCH = "build/gnss_lna/tb_ip3.spice"
NOISE_BENCH = "build/gnss_lna/tb_noise.spice"
BANDS = {"l2": 0, "l1": 1}
LEVELS = {"high": 0, "low": 1}
BOLTZMANN = 1.380649e-23
DIGITS = 12
OPERATING_TOLERANCE = 1e-4
DC_FLOOR = 1e-9

# the terminals that carry signal, ahead of the bulk or substrate
SIGNAL_TERMINALS = {"npn13g2": 3, "sg13_lv_nmos": 3, "rppd": 2, "cap_cmim": 2}
ROLES = {"npn13g2": ("c", "b", "e"), "sg13_lv_nmos": ("d", "g", "s")}

# probed devices of the schematic and their rows
IM3_DEVICES = {"XQ1": "Q1", "XQ2": "Q2", "XM3": "M3", "XM4": "M4", "XMF": "Mf"}
NODES = ("b1", "e1", "x", "b2")

NOISE_BOARD = {"rsrc": "source (RSRC)", "rl1": "L1 loss (RL1)", "rc1": "C1 loss (RC1)", "rl2": "L2 loss (RL2)",
               "rls": "Ls loss (RLS)"}
NOISE_DEVICES = {"XQ1": "Q1", "XQ2": "Q2", "XRL1": "load XRL1", "XRL2": "load XRL2", "XM3": "cascode M3",
                 "XM4": "cascode M4", "XMF": "Mf", "XRD": "Mf drain RD", "XRF": "Mf feed RF", "XRGF": "Mf gate RGF",
                 "XQT": "Mf tail QT", "XRB1": "bias RB1", "XRB2": "bias RB2", "XRBT": "bias replica (QR, RR, RBT)",
                 "XRR": "bias replica (QR, RR, RBT)", "XQR": "bias replica (QR, RR, RBT)"}
NOISE_ESD = "ESD pads"
NOISE_CAPACITORS = "MIM capacitor loss"
NOISE_WIRING = "extracted wiring"
NOISE_OTHER = "other"
NOISE_ROWS = [*NOISE_BOARD.values(), NOISE_ESD, *dict.fromkeys(NOISE_DEVICES.values()), NOISE_CAPACITORS, NOISE_WIRING,
              NOISE_OTHER]
NOISE_SUM_TOLERANCE = 1e-4


class ContribError(Exception):
    pass


def progress(text):
    print(f"contrib: {text}", file=sys.stderr, flush=True)


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    index: int
    words: list


@dataclass
class Cell:
    ports: list
    elements: list
    lines: list
    start: int
    end: int


def read_text(path, what):
    return read_named(path, what, ContribError)


def element(index, number, line, where):
    words = line.split()
    letter = words[0][0].upper()
    plain = [word for word in words[1:] if "=" not in word]
    if letter == "X":
        if len(plain) < 2:
            raise ContribError(f"{where} line {number} is garbled: {words[0]} names no nodes and subcircuit")
        return Element(words[0], plain[:-1], plain[-1].lower(), index, words)
    if letter in "RCLVI":
        if len(plain) < 3:
            raise ContribError(f"{where} line {number} is garbled: {words[0]} needs two nodes and a value")
        return Element(words[0], plain[:2], "", index, words)
    raise ContribError(f"{where} line {number} is garbled: {words[0]!r} is no element of an extracted netlist")


def cell(text, where, name=CELL):
    """The cell's subcircuit in a netlist, with its lines joined."""
    lines = joined(text)
    start, end = spice.subcircuit_span(lines, name, where, ContribError)
    ports = [word for word in lines[start][1].split()[2:] if "=" not in word]
    elements = []
    for index in range(start + 1, end):
        number, line = lines[index]
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            continue
        elements.append(element(index, number, stripped, where))
    if not elements:
        raise ContribError(f"{where} is garbled: the subcircuit {name} holds no element")
    return Cell(ports, elements, [line for _, line in lines], start, end)


def base_net(net):
    return net.split("__")[0].lower()


def signature(item):
    count = SIGNAL_TERMINALS.get(item.model, len(item.nodes))
    return item.model, tuple(sorted(base_net(node) for node in item.nodes[:count]))


def bus(name):
    return re.sub(r"\[\d+\]$", "", name).upper()


def identify(elements, schematic):
    """{extracted element name: schematic name without bus index} for each subcircuit call that matches one by nets."""
    names = {}
    for item in schematic:
        if item.model:
            names.setdefault(signature(item), []).append(bus(item.name))
    found = {}
    for item in elements:
        if item.model and signature(item) in names:
            found[item.name] = "/".join(dict.fromkeys(names[signature(item)]))
    return found


# parameters that size one unit of each device
UNIT_SIZES = {"npn13g2": ("nx",), "sg13_lv_nmos": ("w", "l"), "rppd": ("w", "l", "b"), "cap_cmim": ("w", "l")}
WHOLE = ("nx", "b", "ng", "m")
DEFAULTS = {"nx": 1, "b": 0, "ng": 1, "m": 1}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        return None
    return float(match[1]) * SCALES.get(match[2], 1.0)


def parameter(item, name, where):
    words = {key.lower(): value for key, _, value in (word.partition("=") for word in item.words[1:] if "=" in word)}
    if name not in words:
        if name in DEFAULTS:
            return DEFAULTS[name]
        raise ContribError(f"{where}: {item.name} ({item.model}) gives no {name}")
    value = spice_number(words[name])
    if value is None or not math.isfinite(value) or value < 0 or (name != "b" and value == 0):
        raise ContribError(f"{where}: {item.name} has {name}={words[name]}, which is no size")
    if name in WHOLE:
        if value != round(value):
            raise ContribError(f"{where}: {item.name} has {name}={words[name]}, which is not a whole number")
        return round(value)
    return value


def unit_sizes(item, where):
    """The size of one unit of a subcircuit call, and how many units it stands for (its m, and ng for an nMOS)."""
    names = UNIT_SIZES.get(item.model, ())
    count = parameter(item, "m", where)
    fingers = parameter(item, "ng", where) if item.model == "sg13_lv_nmos" else 1
    size = []
    for name in names:
        value = parameter(item, name, where)
        if name == "w":
            value /= fingers
        # keep lengths in whole picometres, so that 40u over 8 fingers equals 5u
        size.append((name, value if name in WHOLE else round(value * 1e12)))
    return tuple(size), count * fingers


def describe_units(counts):
    if not counts:
        return "none"
    parts = []
    for size, count in sorted(counts.items()):
        shown = " ".join(f"{name}={value}" if name in WHOLE else f"{name}={value / 1e6:g}u" for name, value in size)
        parts.append(f"{count} of {shown}" if shown else str(count))
    return ", ".join(parts)


def check_groups(elements, schematic, where, drawn_where):
    """Refuse a netlist whose devices, matched to the schematic's by nets, differ from the schematic's in number
    or size in any group, and one with a device that matches none."""
    groups = {}
    for item in schematic:
        if item.model:
            group = groups.setdefault(signature(item), {"names": [], "drawn": {}, "found": {}})
            group["names"].append(bus(item.name))
            size, count = unit_sizes(item, drawn_where)
            group["drawn"][size] = group["drawn"].get(size, 0) + count
    strays = []
    for item in elements:
        if not item.model:
            continue
        group = groups.get(signature(item))
        if group is None:
            strays.append(f"{item.name} ({item.model} on {', '.join(signature(item)[1])})")
            continue
        size, count = unit_sizes(item, where)
        group["found"][size] = group["found"].get(size, 0) + count
    if strays:
        raise ContribError(f"{where} holds {', '.join(strays)}, which match no device of {drawn_where} by their nets")
    differ = [f"{'/'.join(dict.fromkeys(group['names']))} has {describe_units(group['found'])} "
              f"against {describe_units(group['drawn'])}" for group in groups.values() if group["found"] != group["drawn"]]
    if differ:
        raise ContribError(f"{where} does not hold the devices of {drawn_where}: {'; '.join(differ)}")


# bench reading

@dataclass
class Bench:
    title: str
    top: list
    settings: list
    control: list
    call: list


def bench(path):
    """The testbench's own lines, its dot lines of user code outside .control, its control lines and its call of the cell."""
    text = read_text(path, "testbench")
    lines = [line for _, line in joined(text)]
    marks = [index for index, line in enumerate(lines) if line.startswith("**** begin user architecture code")]
    ends = [index for index, line in enumerate(lines) if line.startswith("**** end user architecture code")]
    if not marks or not ends or ends[0] < marks[0]:
        raise ContribError(f"testbench {path} is garbled: it has no block of user architecture code")
    top = [line for line in lines[1:marks[0]] if line.strip() and not line.lstrip().startswith("*")]
    user = lines[marks[0] + 1:ends[0]]
    settings, control, inside = [], [], False
    for line in user:
        stripped = line.strip()
        if re.match(r"\.control\b", stripped, re.I):
            inside = True
        elif re.match(r"\.endc\b", stripped, re.I):
            inside = False
        elif inside:
            control.append(stripped)
        elif stripped.startswith("."):
            settings.append(stripped)
    calls = [line.split() for line in top if line.split()[-1].lower() == CELL and line.split()[0].lower() == TOP]
    if not calls:
        raise ContribError(f"testbench {path} is garbled: it has no call {TOP} of {CELL}")
    return Bench(lines[0], top, settings, control, calls[0][1:-1])


def control_line(testbench, command, path):
    for line in testbench.control:
        if line.split() and line.split()[0].lower() == command:
            return line
    raise ContribError(f"testbench {path} runs no {command} in its control block")


def header(corner):
    return spice.corner_header(corner) + ".option seed=1\n"


def deck(title, corner, cells, testbench, control):
    lines = [title, header(corner).rstrip("\n"), cells.rstrip("\n"), *testbench.top, *testbench.settings,
             ".control", f"set numdgt={DIGITS}", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def node_name(net, ports, call):
    """The name of a net of the cell as the testbench deck sees it, or None for ground."""
    if net in ports:
        outside = call[ports.index(net)]
        return None if outside == "0" else outside
    return f"{TOP}.{net}"


def number(values, name, where):
    if name not in values:
        raise ContribError(f"{where} printed no {name}")
    return values[name]


# IM3 split

@dataclass
class Probed:
    """A device of the cell with a 0 V probe in each signal terminal."""
    element: Element
    device: str
    terminals: list
    reference: str

    @property
    def probes(self):
        return [index for index, net in enumerate(self.terminals) if net != self.reference]


def probed_devices(elements, names):
    devices = []
    for item in elements:
        device = IM3_DEVICES.get(names.get(item.name, ""))
        if device is None:
            continue
        if item.model not in ROLES or len(item.nodes) != 4:
            raise ContribError(f"{item.name} of {device} is a {item.model} with {len(item.nodes)} nodes, "
                               "and the bench probes four-terminal npn13g2 and sg13_lv_nmos devices")
        devices.append(Probed(item, device, item.nodes[:3], item.nodes[3]))
    missing = [device for device in IM3_DEVICES.values() if device not in {one.device for one in devices}]
    if missing:
        raise ContribError(f"the netlist holds no device of {', '.join(missing)} that matches the schematic by its nets")
    return devices


def probe_name(item, index):
    return f"vpr_{item.element.name.lower()}_{index}"


def probed_cells(extracted, devices, injections=False):
    """The cell with a 0 V source in each probed terminal, and with a current source of ac 0 from it to the
    device's reference terminal where injections is set."""
    by_index = {item.element.index: item for item in devices}
    text = []
    for index in range(extracted.start, extracted.end + 1):
        item = by_index.get(index)
        if item is None:
            text.append(extracted.lines[index])
            continue
        words = extracted.lines[index].split()
        added = []
        for terminal in item.probes:
            net = item.terminals[terminal]
            inside = f"{net}__probe_{item.element.name.lower()}_{terminal}"
            words[1 + terminal] = inside
            added.append(f"{probe_name(item, terminal)} {net} {inside} 0")
            if injections:
                added.append(f"iinj_{item.element.name.lower()}_{terminal} {net} {item.reference} dc 0 ac 0")
        text += [" ".join(words), *added]
    return "\n".join(text) + "\n"


def terminal_nets(devices):
    return list(dict.fromkeys(net for item in devices for net in (*item.terminals, item.reference)))


def op_control(nets, devices, ports, call, band):
    lines = [f"alterparam band={band}", "reset", "op"]
    for index, net in enumerate(nets):
        name = node_name(net, ports, call)
        if name is not None:
            lines += [f"let op_{index} = v({name})", f"print op_{index}"]
    for item in devices:
        for terminal in item.probes:
            key = f"{item.element.name.lower()}_{terminal}"
            lines += [f"let dc_{key} = i(v.{TOP}.{probe_name(item, terminal)})", f"print dc_{key}"]
    return lines


def tran_control(testbench, path, vectors, band, level):
    lines = [f"alterparam band={band}", f"alterparam level={level}", "reset"]
    for start in range(0, len(vectors), 6):
        lines.append("save " + " ".join(vectors[start:start + 6]))
    lines += [control_line(testbench, "tran", path), "linearize", "write im3.raw", "let points = length(time)",
              "print points"]
    return lines


def transfer_control(devices, frequency, band):
    lines = [f"alterparam band={band}", "reset"]
    for item in devices:
        for terminal in item.probes:
            source = f"@i.{TOP}.iinj_{item.element.name.lower()}_{terminal}[acmag]"
            key = f"{item.element.name.lower()}_{terminal}"
            lines += [f"alter {source} = 1", f"ac lin 1 {frequency:.12g} {frequency:.12g}",
                      f"let hr_{key} = real(v(outp) - v(outn))", f"let hi_{key} = imag(v(outp) - v(outn))",
                      f"print hr_{key} hi_{key}", f"alter {source} = 0"]
    return lines


def admittance_deck(title, corner, devices, voltages, frequency):
    """Each probed device once for each of its four terminals, every terminal held at its operating point by a
    source and the one terminal driven with ac 1."""
    lines = [title, header(corner).rstrip("\n")]
    control = [f"set numdgt={DIGITS}", "op"]
    for index, item in enumerate(devices):
        for terminal in item.probes:
            control += [f"let dc_{index}_{terminal} = -i(vy{index}_0_{terminal})", f"print dc_{index}_{terminal}"]
    control.append(f"ac lin 1 {frequency:.12g} {frequency:.12g}")
    for index, item in enumerate(devices):
        nets = [*item.terminals, item.reference]
        params = [word for word in item.element.words[1:] if "=" in word]
        for driven in range(4):
            nodes = [f"y{index}_{driven}_{terminal}" for terminal in range(4)]
            lines.append(" ".join([f"xy{index}_{driven}", *nodes, item.element.model, *params]))
            for terminal, net in enumerate(nets):
                drive = " ac 1" if terminal == driven else ""
                lines.append(f"vy{index}_{driven}_{terminal} {nodes[terminal]} 0 dc {voltages[net]:.12g}{drive}")
            for terminal in item.probes:
                key = f"{index}_{driven}_{terminal}"
                control += [f"let yr_{key} = real(-i(vy{key}))", f"let yi_{key} = imag(-i(vy{key}))",
                            f"print yr_{key} yi_{key}"]
    return "\n".join([*lines, ".control", *control, ".endc", ".end"]) + "\n"


def read_waves(path, names):
    """{name: real array} of the named vectors and time in an ngspice raw file of one run."""
    path = Path(path)
    if not path.is_file():
        raise ContribError(f"{path} is missing: the deck wrote no such raw file")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        if len(raw.plots) != 1:
            raise ContribError(f"{path} holds {len(raw.plots)} plots, and the deck must write one run")
        present = {name.lower(): name for name in raw.get_trace_names()}
        waves = {}
        for name in ["time", *names]:
            wanted = name.lower()
            key = next((key for key in (wanted, f"i({wanted.removesuffix('#branch')})") if key in present), None)
            if key is None:
                raise ContribError(f"{path} holds no {name}")
            waves[name] = numpy.real(numpy.asarray(raw.get_trace(present[key]).get_wave(0)))
    except ContribError:
        raise
    except Exception as error:
        raise ContribError(f"cannot read {path}: {error}") from None
    waves["time"] = numpy.abs(waves["time"])
    for name, wave in waves.items():
        if not numpy.isfinite(wave).all():
            raise ContribError(f"{path}: {name} holds a value that is not a finite number")
    return waves


def phasors(time, wave, frequencies):
    """{frequency: complex amplitude} of a wave at bins of whole periods in its window, as ip3.measure takes them."""
    points = len(time)
    if points < 4 or len(wave) != points:
        raise ContribError(f"a wave of {len(wave)} points on a time axis of {points} points has no spectrum")
    step = (time[-1] - time[0]) / (points - 1)
    window = points * step
    spectrum = numpy.fft.rfft(numpy.asarray(wave, dtype=float)) * 2 / points
    found = {}
    for frequency in frequencies:
        periods = frequency * window
        if abs(periods - round(periods)) > ip3.PERIOD_TOLERANCE:
            raise ContribError(f"{frequency / 1e6:.6f} MHz makes {periods:.6f} periods in the window, which must hold whole periods")
        found[frequency] = complex(spectrum[round(periods)])
    return found


@dataclass
class Part:
    """One device's share of the output IM3."""
    name: str
    units: int
    generated: dict
    output: complex
    collector_output: complex
    fundamental: complex


def split(devices, total):
    """Parts of the output IM3 phasor total by device name, and the residual (total less the parts).

    Each device is a dict of name; currents {terminal: IM3 current into it, the collector or drain first};
    voltages {driven: IM3 voltage}; admittance {(terminal, driven): current into terminal per volt on driven};
    transfer {terminal: output per ampere drawn from the terminal's node into the reference node}; emitter, the
    terminal that the collector current returns through, or None where that is the reference; and fundamental,
    the f1 current into the collector.
    """
    parts = {}
    for device in devices:
        transfer = device["transfer"]
        generated = {}
        for terminal, current in device["currents"].items():
            linear = sum(device["admittance"][(terminal, driven)] * voltage for driven, voltage in device["voltages"].items())
            generated[terminal] = current - linear
        collector = next(iter(generated))
        emitter = device["emitter"]
        part = parts.setdefault(device["name"], Part(device["name"], 0, {}, 0j, 0j, 0j))
        part.units += 1
        for terminal, value in generated.items():
            part.generated[terminal] = part.generated.get(terminal, 0j) + value
        part.output += sum(transfer[terminal] * value for terminal, value in generated.items())
        part.collector_output += (transfer[collector] - (transfer[emitter] if emitter else 0)) * generated[collector]
        part.fundamental += device["fundamental"]
    residual = total - sum(part.output for part in parts.values())
    return list(parts.values()), residual


def share(part, total):
    """Percent of the total that a phasor adds in phase with it, so that the shares and the residual add to 100."""
    return 100 * (part * total.conjugate()).real / abs(total) ** 2


def largest(values):
    """The name with the greatest value of {name: value}."""
    if not values:
        raise ContribError("no contribution to rank")
    return max(values, key=lambda name: values[name])


def relative_phase(part, total):
    return math.degrees(cmath.phase(part / total)) if part and total else 0.0


@dataclass
class IM3Result:
    parts: list
    residual: complex
    total: complex
    fundamental: complex
    nodes: dict
    frequencies: dict


def roles(item, voltages):
    """{terminal index: role} with the drain of an nMOS on the side at the higher voltage."""
    order = [0, 1, 2]
    if item.element.model == "sg13_lv_nmos" and voltages[item.terminals[2]] > voltages[item.terminals[0]]:
        order = [2, 1, 0]
    return dict(zip(order, ROLES[item.element.model]))


def complex_printed(values, real, imaginary, where):
    return complex(number(values, real, where), number(values, imaginary, where))


def im3(netlist, corner, band, level, out, schematic=SCHEMATIC, bench_path=IP3_BENCH):
    out = Path(out)
    extracted = cell(read_text(netlist, "netlist"), f"netlist {netlist}")
    drawn = cell(read_text(schematic, "schematic netlist"), f"schematic netlist {schematic}")
    check_groups(extracted.elements, drawn.elements, f"netlist {netlist}", f"schematic netlist {schematic}")
    devices = probed_devices(extracted.elements, identify(extracted.elements, drawn.elements))
    testbench = bench(bench_path)
    ports, call = extracted.ports, testbench.call
    if len(call) != len(ports):
        raise ContribError(f"testbench {bench_path} calls {CELL} with {len(call)} nodes, and the netlist's cell has "
                           f"{len(ports)} ports")
    f1, f2 = (corner.params.get(f"ip3_{band}_{tone}") for tone in ("f1", "f2"))
    if f1 is None or f2 is None:
        raise ContribError(f"corner {corner.name} has no ip3_{band}_f1 and ip3_{band}_f2")
    lower = 2 * f1 - f2
    probes = sum(len(item.probes) for item in devices)
    progress(f"{len(devices)} devices probed in {probes} terminals: "
             + ", ".join(f"{name} {sum(item.device == name for item in devices)}" for name in IM3_DEVICES.values()))

    # check the nets to measure
    known = set(ports) | {node for item in extracted.elements for node in item.nodes}
    nets = terminal_nets(devices)
    missing = [net for net in (*NODES, *nets) if net not in known]
    if missing:
        raise ContribError(f"the netlist's cell has no net {', '.join(missing)}")

    # run the operating point
    probed = probed_cells(extracted, devices)
    title = f"* IM3 by device at {corner.name}, {band.upper()}, {level} level"
    progress(f"running the operating point in {out / 'op'}")
    printed = spice.run(deck(title, corner, probed, testbench, op_control(nets, devices, ports, call, BANDS[band])),
                        out / "op")
    voltages = {net: 0.0 if node_name(net, ports, call) is None else number(printed, f"op_{index}", "the operating point")
                for index, net in enumerate(nets)}

    # run the transient, transfers and admittances
    voltage_vectors = {net: f"v({node_name(net, ports, call)})" for net in dict.fromkeys([*NODES, *nets])
                       if node_name(net, ports, call) is not None}
    current_vectors = {(item.element.name, terminal): f"v.{TOP}.{probe_name(item, terminal)}#branch"
                       for item in devices for terminal in item.probes}
    vectors = list(dict.fromkeys(["v(outp)", "v(outn)", *voltage_vectors.values(), *current_vectors.values()]))
    decks = {
        "tran": deck(title, corner, probed, testbench,
                     tran_control(testbench, bench_path, vectors, BANDS[band], LEVELS[level])),
        "transfer": deck(title, corner, probed_cells(extracted, devices, injections=True), testbench,
                         transfer_control(devices, lower, BANDS[band])),
        "admittance": admittance_deck(title, corner, devices, voltages, lower),
    }
    progress(f"running the two-tone transient, {probes} transfers and the device admittances at "
             f"{lower / 1e6:.6g} MHz in {out}")
    results = spice.run_many(decks, out, workers=3)

    # check that each device on its own sits at the operating point
    for index, item in enumerate(devices):
        for terminal in item.probes:
            inside = number(printed, f"dc_{item.element.name.lower()}_{terminal}", "the operating point")
            alone = number(results["admittance"], f"dc_{index}_{terminal}", "the admittance run")
            if abs(alone - inside) > OPERATING_TOLERANCE * max(abs(inside), DC_FLOOR):
                raise ContribError(f"{item.element.name} of {item.device} draws {alone:.6g} A at terminal {terminal + 1} "
                                   f"on its own and {inside:.6g} A in the cell, so its admittance is not the cell's")

    # take the spectra
    waves = read_waves(out / "tran" / "im3.raw", vectors)
    time = waves.pop("time")
    spectrum = ip3.measure(time, waves["v(outp)"], waves["v(outn)"], f1, f2, where="the two-tone run")
    progress(f"{spectrum.points} points at {spectrum.step * 1e12:.4g} ps, output levels (dBm) "
             + " ".join(f"{product} {spectrum.level(product):.2f}" for product in ip3.PRODUCTS))
    at = {name: phasors(time, wave, (f1, lower)) for name, wave in waves.items()}
    output = {frequency: at["v(outp)"][frequency] - at["v(outn)"][frequency] for frequency in (f1, lower)}

    # gather each device's phasors
    transfers, admittances = results["transfer"], results["admittance"]
    inputs = []
    for index, item in enumerate(devices):
        key = item.element.name.lower()
        names = roles(item, voltages)
        ordered = sorted(item.probes, key=lambda terminal: "cbedgs".index(names[terminal]))
        every = [*item.terminals, item.reference]
        inputs.append({
            "name": item.device,
            "currents": {names[terminal]: at[current_vectors[(item.element.name, terminal)]][lower] for terminal in ordered},
            "voltages": {driven: at[voltage_vectors[net]][lower] if net in voltage_vectors else 0j
                         for driven, net in enumerate(every)},
            "admittance": {(names[terminal], driven): complex_printed(admittances, f"yr_{index}_{driven}_{terminal}",
                                                                      f"yi_{index}_{driven}_{terminal}", "the admittance run")
                           for terminal in item.probes for driven in range(len(every))},
            "transfer": {names[terminal]: complex_printed(transfers, f"hr_{key}_{terminal}", f"hi_{key}_{terminal}",
                                                          "the transfer run")
                         for terminal in item.probes},
            "emitter": next((names[terminal] for terminal in item.probes if names[terminal] in "es"), None),
            "fundamental": at[current_vectors[(item.element.name, ordered[0])]][f1],
        })
    parts, residual = split(inputs, output[lower])
    order = list(IM3_DEVICES.values())
    parts.sort(key=lambda part: order.index(part.name) if part.name in order else len(order))
    nodes = {net: {frequency: at[voltage_vectors[net]][frequency] for frequency in (f1, lower)} for net in NODES}
    return IM3Result(parts, residual, output[lower], output[f1], nodes, {"f1": f1, "f2": f2, "lower": lower})


def print_im3(result, corner, band, level):
    total, f1, lower = result.total, result.frequencies["f1"], result.frequencies["lower"]
    pin = corner.params.get("ip3_pin_dbm" if level == "high" else "ip3_pin_low_dbm", math.nan)
    print(f"IM3 of v(outp) - v(outn) at {lower / 1e6:.6g} MHz (2 f1 - f2), {corner.name}, {band.upper()}, {level} level "
          f"({pin:g} dBm a tone)")
    print(f"{'device':<8} {'units':>5} {'c/d uA':>8} {'b/g uA':>8} {'out uV':>8} {'phase':>7} "
          f"{'share %':>8} {'c/d %':>7} {'f1 c/d uA':>10}")
    for part in result.parts:
        cells = []
        for pair in ("cd", "bg"):
            value = next((part.generated[role] for role in pair if role in part.generated), None)
            cells.append(f"{'-':>8}" if value is None else f"{abs(value) * 1e6:8.3f}")
        print(f"{part.name:<8} {part.units:5d} {' '.join(cells)} {abs(part.output) * 1e6:8.1f} "
              f"{relative_phase(part.output, total):7.1f} {share(part.output, total):8.1f} "
              f"{share(part.collector_output, total):7.1f} {abs(part.fundamental) * 1e6:10.1f}")
    blank = " ".join(f"{'':>8}" for _ in range(2))
    print(f"{'residual':<8} {'':>5} {blank} {abs(result.residual) * 1e6:8.1f} "
          f"{relative_phase(result.residual, total):7.1f} {share(result.residual, total):8.1f}")
    print(f"{'total':<8} {'':>5} {blank} {abs(total) * 1e6:8.1f} {0.0:7.1f} {100.0:8.1f}")
    print()
    print(f"{'node':<6} {'f1 mV':>9} {'IM3 uV':>9}")
    for net, values in result.nodes.items():
        print(f"{net:<6} {abs(values[f1]) * 1e3:9.3f} {abs(values[lower]) * 1e6:9.1f}")
    print(f"{'output':<6} {abs(result.fundamental) * 1e3:9.3f} {abs(total) * 1e6:9.1f}")
    print()
    print(f"largest part: {largest({part.name: abs(part.output) for part in result.parts})}")
    print(f"im3_{band}_total_uv = {abs(total) * 1e6:.6g}")
    for part in result.parts:
        print(f"im3_{band}_{part.name.lower()}_uv = {abs(part.output) * 1e6:.6g}")
        print(f"im3_{band}_{part.name.lower()}_pct = {share(part.output, total):.6g}")
    print(f"im3_{band}_residual_uv = {abs(result.residual) * 1e6:.6g}")
    print(f"im3_{band}_residual_pct = {share(result.residual, total):.6g}")


# noise

def noise_control(testbench, path, band, frequency):
    words = control_line(testbench, "noise", path).split()
    if len(words) < 3:
        raise ContribError(f"testbench {path} runs noise with no output and source")
    return [f"alterparam band={band}", "reset", f"{' '.join(words[:3])} lin 1 {frequency:.12g} {frequency:.12g} 1",
            "setplot noise1", "print all > noise.txt", "print inoise_spectrum onoise_spectrum"]


def read_noise(path):
    """{vector name: value} of the 'print all' of a noise plot of one point."""
    path = Path(path)
    if not path.is_file():
        raise ContribError(f"{path} is missing: the noise run printed no table")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\S+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ContribError(f"{path}: {line.strip()!r} gives no number") from None
        if not math.isfinite(value):
            raise ContribError(f"{path}: {line.strip()!r} is not a finite number")
        values.setdefault(match[1], value)
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise ContribError(f"{path} holds no {name}")
    return values


def noise_sources(values):
    """{source: output noise density} of each noise source, without the parts of each source that ngspice also
    lists under the source's name with a suffix."""
    names = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}

    def part_of_another(name):
        pieces = name.split("_")
        return any("_".join(pieces[:cut]) in names for cut in range(2, len(pieces)))

    sources = {name.removeprefix("onoise_"): values[name] for name in sorted(names) if not part_of_another(name)}
    if not sources:
        raise ContribError("the noise run lists no noise source")
    return sources


def noise_row(source, names, wiring, capacitors):
    """The row of a noise source of ngspice's, by the testbench element or the cell's element it sits in."""
    path = source.split(".")
    if len(path) == 1:
        return NOISE_BOARD.get(path[0], NOISE_OTHER)
    path = path[1:]
    if path[0].startswith("xdesd"):
        return NOISE_ESD
    if path[0] != TOP or len(path) < 2:
        return NOISE_OTHER
    inner = path[1]
    if inner in wiring:
        return NOISE_WIRING
    if inner in capacitors:
        return NOISE_CAPACITORS
    return NOISE_DEVICES.get(names.get(inner, ""), NOISE_OTHER)


@dataclass
class NoiseResult:
    rows: dict
    output: float
    factor: float
    nf_db: float
    kelvin: float
    frequency: float
    unplaced: list


def noise(netlist, corner, band, out, schematic=SCHEMATIC, bench_path=NOISE_BENCH):
    out = Path(out)
    extracted = cell(read_text(netlist, "netlist"), f"netlist {netlist}")
    drawn = cell(read_text(schematic, "schematic netlist"), f"schematic netlist {schematic}")
    check_groups(extracted.elements, drawn.elements, f"netlist {netlist}", f"schematic netlist {schematic}")
    names = {name.lower(): group for name, group in identify(extracted.elements, drawn.elements).items()}
    wiring = {item.name.lower() for item in extracted.elements if not item.model}
    capacitors = {item.name.lower() for item in extracted.elements if item.model == "cap_cmim"}
    testbench = bench(bench_path)
    frequency = corner.params.get(f"f_{band}")
    if frequency is None:
        raise ContribError(f"corner {corner.name} has no f_{band}")
    rsource = corner.params.get("rsource")
    reference = corner.params.get("t_ref")
    if rsource is None or reference is None:
        raise ContribError(f"corner {corner.name} has no rsource and t_ref")

    # run the noise analysis
    title = f"* noise by device at {corner.name}, {band.upper()}"
    cells = "\n".join(extracted.lines[extracted.start:extracted.end + 1])
    progress(f"running .noise at {frequency / 1e6:.6g} MHz in {out}")
    control = noise_control(testbench, bench_path, BANDS[band], frequency)
    printed = spice.run(deck(title, corner, cells, testbench, control), out)
    values = read_noise(out / "noise.txt")
    for name in ("onoise_spectrum", "inoise_spectrum"):
        number(printed, name, "the noise run")
    sources = noise_sources(values)
    output = values["onoise_spectrum"]
    summed = sum(value ** 2 for value in sources.values())
    if not abs(summed - output ** 2) <= NOISE_SUM_TOLERANCE * output ** 2:
        raise ContribError(f"the {len(sources)} noise sources add to {math.sqrt(summed):.6g} V/rtHz, "
                           f"and the output noise is {output:.6g} V/rtHz")
    progress(f"{len(sources)} noise sources add to the output noise of {output * 1e9:.4g} nV/rtHz")

    # group and refer to 290 K
    rows = dict.fromkeys(NOISE_ROWS, 0.0)
    unplaced = []
    for source, value in sources.items():
        row = noise_row(source, names, wiring, capacitors)
        rows[row] += value ** 2 / output ** 2 * 100
        if row == NOISE_OTHER and value > 0:
            unplaced.append(source)
    kelvin = corner.temp + 273.15
    factor = values["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * kelvin * rsource)
    nf = 10 * math.log10(1 + (factor - 1) * kelvin / reference)
    return NoiseResult(rows, output, factor, nf, kelvin, frequency, unplaced)


def print_noise(result, corner, band):
    print(f"Output noise of v(outp) - v(outn) at {result.frequency / 1e6:.6g} MHz, {corner.name} ({result.kelvin:.2f} K), "
          f"{band.upper()}: {result.output * 1e9:.4g} nV/rtHz")
    print(f"{'source':<28} {'nV/rtHz':>8} {'share %':>8}")
    for row, value in result.rows.items():
        if row == NOISE_OTHER and value == 0:
            continue
        print(f"{row:<28} {math.sqrt(value / 100) * result.output * 1e9:8.3f} {value:8.2f}")
    print(f"{'total':<28} {result.output * 1e9:8.3f} {sum(result.rows.values()):8.2f}")
    print()
    others = {row: value for row, value in result.rows.items() if row != NOISE_BOARD["rsrc"]}
    print(f"largest source after the 50 ohm source: {largest(others)}")
    print(f"noise factor at {result.kelvin:.2f} K: {result.factor:.5g} (the source's share is {100 / result.factor:.2f} %)")
    print(f"nf_noise_{band}_db = {result.nf_db:.6g}")
    for row, key in (("Q1", "q1"), ("Q2", "q2"), (NOISE_BOARD["rsrc"], "source")):
        print(f"noise_{band}_{key}_pct = {result.rows[row]:.6g}")


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scry.contrib",
                                     description="Print the IM3 or the noise of gnss_lna by device at one corner and band.")
    parser.add_argument("mode", choices=("im3", "noise"))
    parser.add_argument("--netlist", required=True, help="extracted netlist with the subcircuit gnss_lna")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--band", required=True, choices=tuple(BANDS))
    parser.add_argument("--level", default="high", choices=tuple(LEVELS), help="ip3 level of the im3 run")
    parser.add_argument("--out", help="run folder, build/contrib/MODE-CORNER-BAND by default")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--schematic", default=SCHEMATIC, help="schematic netlist that names the devices")
    parser.add_argument("--bench", help="testbench deck, the ip3 or noise bench by default")
    options = parser.parse_args(argv)
    name = f"{options.mode}-{options.corner}-{options.band}" + (f"-{options.level}" if options.mode == "im3" else "")
    out = Path(options.out or Path("build") / "contrib" / name)
    try:
        corner = speclib.load(options.limits).corner(options.corner)
        if options.mode == "im3":
            result = im3(options.netlist, corner, options.band, options.level, out, options.schematic,
                         options.bench or IP3_BENCH)
        else:
            result = noise(options.netlist, corner, options.band, out, options.schematic, options.bench or NOISE_BENCH)
    except (ContribError, ip3.IP3Error, speclib.SpecError, spice.SpiceError) as error:
        print(f"contrib: {error}", file=sys.stderr, flush=True)
        return 1
    if options.mode == "im3":
        print_im3(result, corner, options.band, options.level)
    else:
        if result.unplaced:
            progress(f"{len(result.unplaced)} sources fit no row and count as other: {', '.join(result.unplaced[:5])}")
        print_noise(result, corner, options.band)
    return 0


if __name__ == "__main__":
    sys.exit(main())
