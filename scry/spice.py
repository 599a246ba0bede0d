"""ngspice runs"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

PDK = "ihp-sg13g2"
FOLDER_NAME = re.compile(r"[A-Za-z0-9_][\w.+-]*")
RUN_NAME = re.compile(r"[\w+-]+")

# ngspice only warns about a line it drops or a .save name it does not know, and then runs on
ERROR = re.compile(r"Error|ERROR|error:|(?i:fatal)|is not a valid .* line, ignored|Empty netlist|unrecognized variable|"
                   r"Timestep too small|simulation\(s\) aborted|Undefined parameter|Unable to open")


class SpiceError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_folder():
    return pdk_root() / PDK / "libs.tech" / "ngspice" / "models"


def _parameters(corner):
    params = corner.params or ()
    return list(params.items()) if hasattr(params, "items") else list(params)


def corner_header(corner):
    """The lines that load the kit's models, the temperature and the parameters of a corner, as the sign-off writes them."""
    folder = model_folder()
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in _parameters(corner)]
    return "\n".join(lines) + "\n"


def _spiceinit():
    root = pdk_root()
    kit = root / PDK / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        text = kit.read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the kit's ngspice start-up file: {error}") from None
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for line in text.splitlines():
        if line.strip().startswith("osdi"):
            lines.append(line.strip().replace("$PDK_ROOT", str(root)).replace("$PDK", PDK))
    if len(lines) == 2:
        raise SpiceError(f"{kit} loads no OSDI models")
    return "\n".join(lines) + "\n"


def _environment():
    # set the kit's variables here, because spicelib starts ngspice with the environment of this process
    wanted = {"PDK": PDK, "PDK_ROOT": str(pdk_root()), "OMP_NUM_THREADS": "1"}
    for key, value in wanted.items():
        if os.environ.get(key) != value:
            os.environ[key] = value


def _log_errors(path):
    if not path.exists():
        return []
    lines = path.read_text(errors="replace").splitlines()
    found = []
    for index, line in enumerate(lines):
        if not ERROR.search(line):
            continue

        # join the cause, which ngspice gives on the next lines
        if line.startswith("Error on line"):
            line = " ".join([line.strip(), *(part.strip() for part in lines[index + 1:index + 3])])
        found.append(line.strip())
    return found


def _traces(raw_path):
    raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
    traces = {}
    for plot in raw.plots:
        for name in plot.get_trace_names():
            match = re.fullmatch(r"[vi]\((@.*)\)", name)
            key = match[1] if match else name
            if key in traces:
                raise SpiceError(f"{raw_path} holds {key} twice: give each analysis a deck of its own")
            wave = numpy.array(plot.get_trace(name).get_wave(0))
            traces[key] = wave.real if key == "frequency" else wave
    return traces


def _saved(deck):
    # ngspice drops a .save of an unknown node without a word
    names = []
    for line in deck.lower().splitlines():
        words = line.split()
        if words and words[0] == ".save":
            names += [word for word in words[1:] if word not in ("all", "allv", "alli", "allp")]
    return names


PRINTED = re.compile(r"^(\w+) = (\S+)\s*$")


def printed(log_path):
    """{name: value} of every 'name = number' line that a testbench printed; a line that does not parse raises."""
    values = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise SpiceError(f"{log_path}: {line.strip()!r} gives no number") from None
        if not numpy.isfinite(value):
            raise SpiceError(f"{log_path}: {line.strip()!r} is not a finite number")
        values[match[1]] = value
    if not values:
        raise SpiceError(f"{log_path} holds no printed figure")
    return values


def run(deck, folder, name="run"):
    """Run one deck in batch in its own folder. Returns {trace name: array}, or raises SpiceError.

    A deck with a .control block writes no raw file: its result is {name: value} of what it printed.
    """
    folder = Path(folder).resolve()
    if not RUN_NAME.fullmatch(name):
        raise SpiceError(f"{name!r} can't name a run: use letters, digits, _ + -")
    folder.mkdir(parents=True, exist_ok=True)

    # write deck and start-up file
    netlist = folder / f"{name}.net"
    netlist.write_text(deck if deck.endswith("\n") else deck + "\n")
    (folder / ".spiceinit").write_text(_spiceinit())
    log, exe_log, raw = (folder / f"{name}{end}" for end in (".log", ".exe.log", ".raw"))
    for old in (log, exe_log, raw):
        old.unlink(missing_ok=True)

    # run ngspice
    _environment()
    NGspiceSimulator.set_compatibility_mode(None)  # the default mode breaks the kit's .lib sections
    code = NGspiceSimulator.run(netlist, cwd=folder, exe_log=True)

    # look for failures
    found = list(dict.fromkeys(_log_errors(log) + _log_errors(exe_log)))
    if code != 0:
        raise SpiceError(f"ngspice failed with exit code {code} in {folder}: {'; '.join(found[:3]) or 'see ' + exe_log.name}")
    if found:
        raise SpiceError(f"ngspice failed in {folder}: {'; '.join(found[:3])}")
    if re.search(r"(?im)^\s*\.control\b", deck):
        return printed(log)
    if not raw.exists():
        raise SpiceError(f"ngspice wrote no {raw.name} in {folder}")
    try:
        traces = _traces(raw)
    except SpiceError:
        raise
    except Exception as error:
        raise SpiceError(f"cannot read {raw}: {error}") from None
    if not traces:
        raise SpiceError(f"{raw} holds no traces")
    missing = [trace for trace in _saved(deck) if trace not in traces]
    if missing:
        raise SpiceError(f"ngspice gave no trace of {', '.join(missing[:5])} in {folder}")
    bad = [trace for trace, wave in traces.items() if numpy.isnan(wave).any()]
    if bad:
        raise SpiceError(f"ngspice gave NaN for {', '.join(bad[:5])} in {folder}")
    return traces


def free_cores():
    return max(1, len(os.sched_getaffinity(0)) - 1)


def run_many(decks, root, workers=None):
    """Run {key: deck} at once, each in root/<key>/. Returns {key: traces}; any failure raises after every run has ended."""
    root = Path(root)
    for key in decks:
        if not FOLDER_NAME.fullmatch(key):
            raise SpiceError(f"{key!r} can't name a run folder: use letters, digits, _ . + -")
    workers = max(1, min(workers or free_cores(), free_cores(), len(decks) or 1))
    _environment()

    # run in parallel
    results, failures = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        running = {pool.submit(run, deck, root / key): key for key, deck in decks.items()}
        for done, future in enumerate(as_completed(running), 1):
            key = running[future]
            try:
                results[key] = future.result()
            except SpiceError as error:
                failures[key] = error
            if done == len(decks) or done % max(1, len(decks) // 5) == 0:
                print(f"spice: {done} of {len(decks)} runs done", file=sys.stderr, flush=True)

    # report failures
    if failures:
        first = next(iter(sorted(failures)))
        raise SpiceError(f"{len(failures)} of {len(decks)} runs failed ({', '.join(sorted(failures))}); {first}: {failures[first]}")
    return {key: results[key] for key in decks}


def joined(text):
    """Lines with continuation lines joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def subcircuit_span(lines, name, where, error):
    """The indices of the .subckt line of name and of its .ends among joined lines, or error with a message."""
    start = next((index for index, (_, line) in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise error(f"{where} is garbled: it defines no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index][1], re.I)), None)
    if end is None:
        raise error(f"{where} is garbled: the subcircuit {name} has no .ends")
    return start, end
