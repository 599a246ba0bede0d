"""Device facts at bias"""

import hashlib
import json
import math
import os
import re
from pathlib import Path
from typing import Callable, NamedTuple

from scry import spec as speclib
from scry import spice

EPSILON_OX = 3.9 * 8.854e-12
KELVIN = 273.15
HBT = "q.xq.qnpn13g2"
NMOS = "n.xm.nsg13_lv_nmos"
HBT_VALUES = ("gm", "gpi", "gx", "cbe", "cbex", "cbep", "cbc", "cbcx", "cbcp")
NMOS_VALUES = ("gm", "gmb", "gds", "cgs", "cgsol", "cgd", "cgdol", "cjs", "lp_tox", "vdss", "sid")
DIGITS = 7

# bias sweeps
IC_STEPS = 100
IC_TOLERANCE = 1e-3
VBE_RANGE = (0.3, 1.3)
VGS_MAX = 1.5
VGS_STEP = 1e-3


class FactsError(Exception):
    pass


def _value(number):
    return f"{float(number):.10g}"


def _rounded(number):
    return float(f"{number:.{DIGITS}g}")


def _card_expression(parameter):
    """The card's value of a VBIC parameter of npn13G2, quoted or plain, as text."""
    path = spice.model_folder() / "sg13g2_hbt_mod.lib"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FactsError(f"cannot read the kit's npn13G2 model card: {error}") from None
    card = re.search(r"^\.subckt npn13G2 .*?^\.ends npn13G2", text, re.M | re.S)
    found = card and re.search(rf"^\+\s*{parameter}\s*=\s*(?:'([^']+)'|([^\s']+))\s*$", card[0], re.M)
    if not found:
        raise FactsError(f"{path} gives npn13G2 no {parameter}")
    return found[1] or found[2]


def _card_number(parameter):
    expression = _card_expression(parameter)
    try:
        return float(expression)
    except ValueError:
        raise FactsError(f"the npn13G2 card gives {parameter} as {expression!r}, not a number") from None


def temperature_scale(celsius, exponent):
    """VBIC's factor (T / tnom) ** exponent of a resistance at celsius, with tnom from the card."""
    return ((celsius + KELVIN) / (_card_number("tnom") + KELVIN)) ** _card_number(exponent)


def hbt_deck(corner, nx, ic, vce):
    """One npn13G2 whose emitter is pulled down by ic plus the base current, so that the collector takes exactly ic."""
    saves = " ".join(f"@{HBT}[{name}]" for name in HBT_VALUES)

    # write re and rbx as the card does, for this Nx, the corner's factors and its temperature
    # VBIC scales re by xre and rbx by xrb; the device's own heating of about 1 K is left out.
    card = []
    for name, exponent in (("re", "xre"), ("rbx", "xrb")):
        expression = re.sub(r"\bNx\b", f"({nx})", _card_expression(name))
        card.append(f"V{name} n{name} 0 {{({expression}) * {temperature_scale(corner.temp, exponent):.10g}}}")

    # write cbco, the fixed base-collector overlap, which the operating point does not report
    expression = re.sub(r"\bNx\b", f"({nx})", _card_expression("cbco"))
    card.append(f"Vcbco ncbco 0 {{{expression}}}")

    # Ramp the emitter current up to ic and read the last point. Newton from zero volts can land on a
    # second solution far from the real one when the current is forced in one step.
    step = _value(ic / IC_STEPS)
    return "\n".join([
        f"npn13G2 Nx={nx} ic={ic * 1e3:g} mA vce={vce:g} V at {corner.name} ({corner.process}, hbt {corner.hbt}, {corner.temp:g} C)",
        spice.corner_header(corner).rstrip("\n"),
        f"XQ c b e e npn13G2 Nx={nx}",
        "Vb b 0 0",
        f"Ie e 0 {_value(ic)}",
        "Fe e 0 Vb -1",
        "Ec cx 0 e 0 1",
        f"Vc c cx {_value(vce)}",
        *card,
        f".save {saves} i(vc) v(e) v(c) v(nre) v(nrbx) v(ncbco)",
        f".dc Ie {step} {_value(ic)} {step}",
        ".end",
    ]) + "\n"


def hbt_facts(traces, ic, vce):
    def value(name):
        if name not in traces or not len(traces[name]):
            raise FactsError(f"the run gives no {name}")
        return float(traces[name][-1].real)

    facts = {
        "ic": -value("i(vc)"),
        "vbe": -value("v(e)"),
        "gm": value(f"@{HBT}[gm]"),
        "gpi": value(f"@{HBT}[gpi]"),
        "cpi": value(f"@{HBT}[cbe]") + value(f"@{HBT}[cbex]"),
        "cmu": value(f"@{HBT}[cbc]") + value(f"@{HBT}[cbcx]"),
        "cbco": value("v(ncbco)"),
        "ccs": value(f"@{HBT}[cbcp]"),
        "rbi": 1 / value(f"@{HBT}[gx]"),
        "rbx": value("v(nrbx)"),
        "re": value("v(nre)"),
    }

    # cbco lies from the outer base to the collector, as cbep does
    facts["cbx"] = value(f"@{HBT}[cbep]") + facts["cbco"]
    facts["rb"] = facts["rbx"] + facts["rbi"]
    facts["ft"] = facts["gm"] / (2 * math.pi * (facts["cpi"] + facts["cmu"] + facts["cbx"]))

    # check bias
    for name, got, wanted in (("ic", facts["ic"], ic), ("vce", value("v(c)") - value("v(e)"), vce)):
        if abs(got - wanted) > IC_TOLERANCE * abs(wanted):
            raise FactsError(f"the operating point has {name} {got:.6g}, not {wanted:.6g}")
    if not VBE_RANGE[0] < facts["vbe"] < VBE_RANGE[1]:
        raise FactsError(f"the operating point has vbe {facts['vbe']:.4g} V, which no npn13G2 at {ic:g} A can have")
    return {name: _rounded(number) for name, number in sorted(facts.items())}


def nmos_deck(corner, w, l, ng, ids, vds, vsb):
    """One sg13_lv_nmos with its gate swept in 1 mV steps, to be read where the drain current crosses ids."""
    # Sweep the gate rather than force the current. With the current forced, the PSP model has no step
    # limit and Newton can settle at hundreds of volts, where gate tunnelling carries the current.
    saves = " ".join(f"@{NMOS}[{name}]" for name in NMOS_VALUES)
    return "\n".join([
        f"sg13_lv_nmos w={w * 1e6:g} um l={l * 1e6:g} um ng={ng} ids={ids * 1e3:g} mA vds={vds:g} V vsb={vsb:g} V "
        f"at {corner.name} ({corner.process}, {corner.temp:g} C)",
        spice.corner_header(corner).rstrip("\n"),
        f"XM d g 0 b sg13_lv_nmos w={_value(w)} l={_value(l)} ng={int(ng)}",
        "Vg g 0 0",
        f"Vd d 0 {_value(vds)}",
        f"Vbs 0 b {_value(vsb)}",
        f".save {saves} i(vd) v(g)",
        f".dc Vg 0 {VGS_MAX} {VGS_STEP}",
        ".end",
    ]) + "\n"


def nmos_facts(traces, ids, vds):
    if "i(vd)" not in traces:
        raise FactsError("the run gives no i(vd)")
    current = -traces["i(vd)"].real
    above = (current >= ids).nonzero()[0]
    if not len(above):
        raise FactsError(f"the drain current reaches only {current.max():.4g} A by vgs {VGS_MAX} V, not {ids:.4g} A")
    index = int(above[0])
    if index == 0:
        raise FactsError(f"the drain current is {current[0]:.4g} A at vgs 0 V, over {ids:.4g} A")

    # interpolate between the two points on log current
    low, high = current[index - 1], current[index]
    fraction = math.log(ids / low) / math.log(high / low) if low > 0 else (ids - low) / (high - low)

    def value(name):
        if name not in traces:
            raise FactsError(f"the run gives no {name}")
        wave = traces[name].real
        return float(wave[index - 1] + fraction * (wave[index] - wave[index - 1]))

    facts = {
        "ids": -value("i(vd)"),
        "vgs": value("v(g)"),
        "gm": value(f"@{NMOS}[gm]"),
        "gmb": value(f"@{NMOS}[gmb]"),
        "gds": value(f"@{NMOS}[gds]"),
        "cjs": value(f"@{NMOS}[cjs]"),
        "sid": value(f"@{NMOS}[sid]"),
        "cgs": value(f"@{NMOS}[cgs]") + value(f"@{NMOS}[cgsol]"),
        "cgd": value(f"@{NMOS}[cgd]") + value(f"@{NMOS}[cgdol]"),
        "cox": EPSILON_OX / value(f"@{NMOS}[lp_tox]"),
        "vdss": value(f"@{NMOS}[vdss]"),
    }
    return {name: _rounded(number) for name, number in sorted(facts.items())}


def hbt_ac_deck(corner, nx, vbe, vce, freq, rb, re, gm, cmu, cbx):
    """One npn13G2 held at the vbe of its operating point, emitter grounded and collector shorted for AC."""
    # name the reader's inputs in the deck, so that the cache measures again when they change
    return "\n".join([
        f"npn13G2 Nx={nx} vbe={vbe:.7g} V vce={vce:g} V, y parameters at {freq / 1e6:g} MHz, at {corner.name} "
        f"({corner.process}, hbt {corner.hbt}, {corner.temp:g} C)",
        f"* Cpi read with rb={_value(rb)} re={_value(re)} gm={_value(gm)} cmu={_value(cmu)} cbx={_value(cbx)}",
        spice.corner_header(corner).rstrip("\n"),
        f"XQ c b 0 0 npn13G2 Nx={nx}",
        f"Vc c 0 dc {_value(vce)} ac 0",
        f"Vb b 0 dc {_value(vbe)} ac 1",
        ".save i(vb) i(vc)",
        f".ac lin 1 {_value(freq)} {_value(freq)}",
        ".end",
    ]) + "\n"


def intrinsic_cpi(y11, omega, rb, re, gm, cmu, cbx):
    """Cpi that gives the emitter-grounded device its input admittance y11, with the collector at AC ground.

    Cbx and rb are taken off at the outer base and Cmu at the inner one. What remains is the pi branch
    behind re, whose emitter current gm lifts the inner emitter, so y_pi = y (1 + re gm) / (1 - re y).
    """
    outer = y11 - 1j * omega * cbx
    if outer == 0:
        raise FactsError("the device's input admittance is all Cbx, which leaves no Cpi to read")
    inner = 1 / outer - rb
    if inner == 0:
        raise FactsError(f"the device's input impedance is rb ({rb:.4g} ohm) alone, which leaves no Cpi to read")
    branch = 1 / inner - 1j * omega * cmu
    return (branch * (1 + re * gm) / (1 - re * branch)).imag / omega


def hbt_ac_facts(traces, freq, rb, re, gm, cmu, cbx):
    """Cpi that the device shows at freq, and fT from its current gain.

    The VBIC operating point gives cbe without the charge that the base-collector voltage moves, so its
    Cpi reads low at RF. The input admittance y11 of the emitter-grounded device gives Cpi with rb, re, gm,
    Cmu and Cbx from the operating point. Cpi is not read from the current gain h21 = y21 / y11 as
    gm / (gpi + jw (Cpi + Cmu + Cbx)), because that form leaves out the current of Cmu and Cbx that re feeds
    back, which made y11 of the model 3 to 8 % high. The current gain gives fT only.
    """
    for name in ("i(vb)", "i(vc)"):
        if name not in traces or not len(traces[name]):
            raise FactsError(f"the run gives no {name}")
    y11, y21 = -complex(traces["i(vb)"][-1]), -complex(traces["i(vc)"][-1])
    if y21 == 0:
        raise FactsError("the device has no current gain")
    omega = 2 * math.pi * freq
    facts = {"cpi": intrinsic_cpi(y11, omega, rb, re, gm, cmu, cbx), "ft": abs(y21 / y11) * freq}
    if facts["cpi"] <= 0:
        raise FactsError(f"the input admittance gives a Cpi of {facts['cpi']:.3g} F")
    return {name: _rounded(number) for name, number in sorted(facts.items())}


def passive_deck(corner, instance, va, freq):
    """A kit element with its node a driven by va and 1 V of AC at freq, to read its admittance from a."""
    if not re.search(r"\ba\b", instance):
        raise FactsError(f"the element {instance!r} does not touch node a")
    return "\n".join([
        f"{'; '.join(instance.splitlines())} with a at {va:g} V, {freq / 1e6:g} MHz, at {corner.name} ({corner.process}, res {corner.res}, "
        f"cap {corner.cap}, {corner.temp:g} C)",
        spice.corner_header(corner).rstrip("\n"),
        "Vdd vdd 0 {vdd}",
        f"Va a 0 dc {_value(va)} ac 1",
        instance,
        ".save i(va)",
        f".ac lin 1 {_value(freq)} {_value(freq)}",
        ".end",
    ]) + "\n"


def passive_facts(traces, freq):
    if "i(va)" not in traces or not len(traces["i(va)"]):
        raise FactsError("the run gives no i(va)")
    admittance = -complex(traces["i(va)"][-1])
    facts = {"g": admittance.real, "c": admittance.imag / (2 * math.pi * freq)}
    return {name: _rounded(number) for name, number in sorted(facts.items())}


class Device(NamedTuple):
    deck: Callable
    read: Callable
    arguments: tuple
    bias: tuple


DEVICES = {
    "hbt": Device(hbt_deck, hbt_facts, ("nx", "ic", "vce"), ("ic", "vce")),
    "nmos": Device(nmos_deck, nmos_facts, ("w", "l", "ng", "ids", "vds", "vsb"), ("ids", "vds")),
    "passive": Device(passive_deck, passive_facts, ("instance", "va", "freq"), ("freq",)),
    "hbt_ac": Device(hbt_ac_deck, hbt_ac_facts, ("nx", "vbe", "vce", "freq", "rb", "re", "gm", "cmu", "cbx"),
                     ("freq", "rb", "re", "gm", "cmu", "cbx")),
}


def generator():
    return (f"Written by scry.facts from the ngspice models in {spice.model_folder()}. "
            "Do not edit this file. Every point is keyed by the SHA-256 of the deck that measured it.")


class Cache:
    """Facts keyed by the deck that measured them, kept in a JSON file.

    Given the corners of a run, the cache records them and refuses a file that holds the facts of
    another corner set, so that a run at other corners never prunes or rewrites it.
    """

    def __init__(self, path, corners=None):
        self.path = Path(path)
        self.points = {}
        self.used = set()
        self.corners = None if corners is None else [speclib.record(corner) for corner in corners]
        if self.path.exists():
            self._read()

    def _read(self):
        try:
            table = json.loads(self.path.read_text(encoding="utf-8"))
        except UnicodeDecodeError:
            raise FactsError(f"{self.path}: the facts cache is not UTF-8 text; delete it to measure every point again") from None
        except (OSError, json.JSONDecodeError) as error:
            raise FactsError(f"{self.path}: the facts cache can't be read ({error}); delete it to measure every point again") from None
        if not isinstance(table, dict) or "scry.facts" not in str(table.get("generator")) or not isinstance(table.get("points"), dict):
            raise FactsError(f"{self.path} is not a facts cache written by scry.facts")

        # check every point
        for key, entry in table["points"].items():
            facts = entry.get("facts") if isinstance(entry, dict) else None
            numbers = isinstance(facts, dict) and all(
                isinstance(number, (int, float)) and not isinstance(number, bool) for number in facts.values())
            if not re.fullmatch(r"[0-9a-f]{64}", key) or not numbers or not isinstance(entry.get("title"), str):
                raise FactsError(f"{self.path}: point {key[:12]} is garbled; delete the file to measure every point again")

        # check the corners
        kept = table.get("corners")
        if kept is not None and not (isinstance(kept, list) and all(isinstance(item, dict) and isinstance(item.get("name"), str)
                                                                     for item in kept)):
            raise FactsError(f"{self.path}: the corners are garbled; delete the file to measure every point again")
        if self.corners is not None:
            if kept is None:
                raise FactsError(f"{self.path} records no corners, so it can't be told whether its facts are those of "
                                 "the limits file; delete it to measure every point again")
            if found := speclib.differences(kept, self.corners):
                raise FactsError(f"{self.path} holds the facts of other corners than the limits file ({'; '.join(found)}); "
                                 "it is left as it is, and a run at these corners needs another facts file")
        else:
            self.corners = kept
        self.points = table["points"]

    @staticmethod
    def key(deck):
        return hashlib.sha256(deck.encode()).hexdigest()

    def get(self, deck):
        entry = self.points.get(self.key(deck))
        if entry:
            self.used.add(self.key(deck))
        return dict(entry["facts"]) if entry else None

    def put(self, kind, deck, facts):
        self.points[self.key(deck)] = {"kind": kind, "title": deck.split("\n", 1)[0], "facts": dict(facts)}
        self.used.add(self.key(deck))

    def prune(self):
        """Drop every point that this run did not ask for, and save."""
        self.points = {key: entry for key, entry in self.points.items() if key in self.used}
        self.save()

    def save(self):
        table = {"generator": generator(), "points": self.points}
        if self.corners is not None:
            table["corners"] = self.corners
        text = json.dumps(table, indent=1, sort_keys=True) + "\n"
        self.path.parent.mkdir(parents=True, exist_ok=True)
        temporary = self.path.with_name(self.path.name + ".new")
        temporary.write_text(text)
        os.replace(temporary, self.path)

    def get_or_run(self, kind, deck, runner):
        found = self.get(deck)
        if found is None:
            found = runner(deck)
            self.put(kind, deck, found)
            self.save()
        return found


def _measure(kind, corner, arguments, folder, cache):
    device = DEVICES[kind]
    deck = device.deck(corner, *arguments.values())

    def runner(text):
        return device.read(spice.run(text, folder), *(arguments[name] for name in device.bias))
    return runner(deck) if cache is None else cache.get_or_run(kind, deck, runner)


def hbt(corner, nx, ic, vce, folder, cache=None):
    """Facts of npn13G2 Nx=nx at collector current ic (A) and vce (V), in SI units."""
    return _measure("hbt", corner, {"nx": nx, "ic": ic, "vce": vce}, folder, cache)


def nmos(corner, w, l, ng, ids, vds, vsb, folder, cache=None):
    """Facts of sg13_lv_nmos (w and l in m) at drain current ids (A), vds and vsb (V), in SI units."""
    return _measure("nmos", corner, {"w": w, "l": l, "ng": ng, "ids": ids, "vds": vds, "vsb": vsb}, folder, cache)


def passive(corner, instance, va, freq, folder, cache=None):
    """Conductance g and capacitance c seen at node a of a kit element (a diode pair, a cap_cmim, an rppd)."""
    return _measure("passive", corner, {"instance": instance, "va": va, "freq": freq}, folder, cache)


def facts_for(corners, requests, root, cache=None, workers=None):
    """{corner name: {request name: facts}} for requests {name: {"device": "hbt" or "nmos", its arguments}}."""
    pending, found = {}, {corner.name: {} for corner in corners}

    # write every deck and look each up
    for corner in corners:
        for name, request in requests.items():
            arguments = dict(request)
            kind = arguments.pop("device", None)
            if kind not in DEVICES:
                raise FactsError(f"request {name}: device is one of {', '.join(DEVICES)}, not {kind!r}")
            device = DEVICES[kind]
            if set(arguments) != set(device.arguments):
                raise FactsError(f"request {name}: a {kind} request gives exactly {', '.join(device.arguments)}")
            arguments = {key: arguments[key] for key in device.arguments}
            deck = device.deck(corner, *arguments.values())
            stored = None if cache is None else cache.get(deck)
            if stored is None:
                pending[f"{corner.name}-{name}"] = (kind, deck, arguments, corner.name, name)
            else:
                found[corner.name][name] = stored
    if not pending:
        return found

    # run the missing points in parallel
    traces = spice.run_many({key: entry[1] for key, entry in pending.items()}, root, workers)
    failures = []
    for key, (kind, deck, arguments, corner_name, name) in pending.items():
        device = DEVICES[kind]
        try:
            facts = device.read(traces[key], *(arguments[field] for field in device.bias))
        except FactsError as error:
            failures.append(f"{key}: {error}")
            continue
        if cache is not None:
            cache.put(kind, deck, facts)
        found[corner_name][name] = facts

    # keep what was measured, then report the rest
    if cache is not None:
        cache.save()
    if failures:
        raise FactsError("; ".join(failures))
    return {corner: {name: found[corner][name] for name in requests} for corner in found}
