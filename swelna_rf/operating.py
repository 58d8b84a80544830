"""Operating points of the command benches, found by continuation in temperature from 27 C
and handed to each analysis deck as nodesets on every node."""

import math
import pathlib
import re
import subprocess

START_TEMP = 27.0
STEP_TEMP = 2.0
SCALE = "temp-sweep"
END_TOLERANCE = 1e-6
TIMEOUT_S = 1500

# a node name as ngspice writes it; branch currents and device-internal nodes carry a '#'
NODE_NAME = re.compile(r"[A-Za-z0-9_.\-+$:\[\]<>!/]+")


class BenchError(RuntimeError):
    pass


def run_ngspice(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    body = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited with {proc.returncode} on {deck.name}; see {log}")
    for pattern in (r"^\s*Error\b.*", r".*simulation\(s\) aborted.*", r".*could not be simulated.*"):
        found = re.search(pattern, body, re.MULTILINE | re.IGNORECASE)
        if found:
            raise BenchError(f"ngspice reported '{found.group(0).strip()}' in {deck.name}; see {log}")


def temperature_sweep(temp):
    """The dc line that walks from 27 C to temp in steps of 2 C or a little less."""
    span = temp - START_TEMP
    if span == 0:
        return f"dc temp {START_TEMP:g} {START_TEMP:g} 1"
    count = math.ceil(abs(span) / STEP_TEMP)
    step = span / count
    # The stop lies half a step past the run temperature, because ngspice adds the step up
    # and drops a last point that rounding carries past the stop.
    return f"dc temp {START_TEMP:g} {temp + step / 2:.15g} {step:.15g}"


def continuation_deck(circuit, settings, temp):
    """circuit, then for each setting its parameters, the sweep and the file stem.txt of every vector."""
    # The 27 C point is solved from scratch. With tenfold gmin steps it failed in band 1 at code 4
    # for mismatch sample 8 at typ, and source stepping and the transient after it; factors of 2 hold.
    lines = [circuit.rstrip("\n"), ".option gminfactor=2",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for stem, values in settings.items():
        # an old plot must not stand in for a sweep that failed
        lines.append("destroy all")
        lines += [f"alterparam {name}={value}" for name, value in values.items()]
        lines += ["reset", temperature_sweep(temp), f"wrdata {stem}.txt all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def read_operating_point(path, temp, first=False):
    """Node voltages at the last point (or the first, at 27 C) of a temperature sweep that wrdata
    wrote with its vector names, after checking that the sweep ran from 27 C to temp."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no operating point {path.name}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no sweep point")
    names, points = rows[0], rows[1:]
    if names[0] != SCALE:
        raise BenchError(f"{path.name} is not a temperature sweep (its scale is {names[0]})")
    if len(set(names[1:])) != len(names) - 1:
        raise BenchError(f"{path.name} names a vector twice")
    if any(len(point) != len(names) for point in points):
        raise BenchError(f"{path.name} has a row that is not {len(names)} columns wide")
    try:
        start = [float(value) for value in points[0]]
        last = [float(value) for value in points[-1]]
    except ValueError:
        raise BenchError(f"{path.name}: a value is not a number") from None
    if abs(start[0] - START_TEMP) > END_TOLERANCE or abs(last[0] - temp) > END_TOLERANCE:
        raise BenchError(f"{path.name} runs from {start[0]:g} to {last[0]:g} C, not from {START_TEMP:g} to {temp:g} C")
    chosen = start if first else last
    if not all(math.isfinite(value) for value in chosen):
        raise BenchError(f"{path.name}: the {'first' if first else 'last'} point holds a value that is not finite")

    voltages = {}
    for name, value in zip(names[1:], chosen[1:]):
        if name == SCALE or "#" in name:
            continue
        if not NODE_NAME.fullmatch(name):
            raise BenchError(f"{path.name}: '{name}' is not a node name")
        voltages[name] = value
    if not voltages:
        raise BenchError(f"{path.name} holds no node voltage")
    return voltages


def write_nodesets(source, target, temp, first=False):
    """One .nodeset line for each node of the operating point in source; returns their count."""
    voltages = read_operating_point(source, temp, first)
    lines = [f"* operating point of {pathlib.Path(source).name} at {START_TEMP if first else temp:g} C"]
    lines += [f".nodeset v({name})={value:.9g}" for name, value in voltages.items()]
    pathlib.Path(target).write_text("\n".join(lines) + "\n")
    return len(voltages)


def control(values, analyses):
    """Control section of one setting: its parameter values, then the analyses."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    if values:
        lines += [f"alterparam {name}={value}" for name, value in values.items()] + ["reset"]
    return "\n".join(lines + analyses + ["quit", ".endc", ".end", ""])


def analysis_deck(circuit, nodesets, section):
    return f"{circuit.rstrip()}\n.include {nodesets}\n{section}"


def solved(path, temp):
    try:
        read_operating_point(path, temp)
    except BenchError:
        return False
    return True


def find(folder, name, circuit, settings, temp):
    """Nodeset file of each setting (a file stem with its parameter values), from one ngspice run
    of the continuation on circuit."""
    folder = pathlib.Path(folder)
    for stem in settings:
        (folder / f"{stem}.txt").unlink(missing_ok=True)
    failure = None
    try:
        run_ngspice(folder, f"{name}.sp", continuation_deck(circuit, settings, temp))
    except BenchError as error:
        failure = error
    done = [stem for stem in settings if solved(folder / f"{stem}.txt", temp)]
    # an error that left every setting solved belongs to none of them, so it stands
    if failure and len(done) == len(settings):
        raise failure
    if not done:
        if failure:
            raise failure
        read_operating_point(folder / f"{next(iter(settings))}.txt", temp)

    # A setting whose 27 C point failed from scratch starts again from the 27 C point of the
    # nearest setting that converged, the one before it first. Mismatch samples at typ failed
    # so in band 1 at a single code.
    order = list(settings)
    for stem in order:
        if stem in done:
            continue
        place = order.index(stem)
        neighbour = min(done, key=lambda other: (abs(order.index(other) - place), order.index(other) > place))
        start = folder / f"{stem}_start.spice"
        write_nodesets(folder / f"{neighbour}.txt", start, temp, first=True)
        run_ngspice(folder, f"{stem}_retry.sp", continuation_deck(f"{circuit.rstrip()}\n.include {start.name}\n",
                                                                  {stem: settings[stem]}, temp))

    nodesets = {}
    for stem in settings:
        nodesets[stem] = folder / f"{stem}.spice"
        write_nodesets(folder / f"{stem}.txt", nodesets[stem], temp)
    return nodesets


# ngspice reads nodesets only while it parses a deck, so each setting gets a deck of its own
# that includes its file. Carried as parameters they would take some 800 alterparam lines for
# every setting, and the reset of each setting parses the deck again all the same.
def run_decks(folder, name, circuit, temp, decks):
    """Operating point of each deck's setting by one continuation run, then each deck on the
    nodesets of its own setting. decks maps a deck stem to its parameter values and control;
    returns the nodeset file of each deck."""
    folder = pathlib.Path(folder)
    settings = {f"{stem}_op": values for stem, (values, _) in decks.items()}
    found = find(folder, name, circuit, settings, temp)
    nodesets = {stem: found[f"{stem}_op"] for stem in decks}
    for stem, (_, section) in decks.items():
        run_ngspice(folder, f"{stem}.sp", analysis_deck(circuit, nodesets[stem], section))
    return nodesets
