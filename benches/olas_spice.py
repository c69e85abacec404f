import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ngspice settings for every run: one thread, the kit's HSPICE-style models.
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(" + NUM + r")\s*$")


# PROGRESS
# Long benches run for many minutes with nothing on the console; a flushed line
# on stderr as each run starts and ends lets a user follow the bench in its
# command.log.

TRAN = re.compile(r"^\s*tran\s+\S+\s+(\S+)", re.M | re.I)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^(" + NUM + r")(meg|[fpnumkg])?s?$", re.I)


def spice_number(word):
    """A SPICE number with its scale suffix (10p, 1.5e-8, 2meg); None for a
    word that is not one ($tend, say)."""
    m = SPICE_NUMBER.match(word)
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def simulated_span(text):
    """Simulated time a deck asks for: the sum of its transients' stop times,
    and how many stop times it sets only while running."""
    total, unknown = 0.0, 0
    for stop in TRAN.findall(text):
        value = spice_number(stop)
        if value is None:
            unknown += 1
        else:
            total += value
    return total, unknown


def cpu_so_far():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def progress(name, text, ended=False):
    span, unknown = simulated_span(text)
    told = f"{span * 1e9:.0f} ns" + (f" and {unknown} transient(s) set while running" if unknown else "")
    state = "ended" if ended else "started"
    print(f"[{name}] {state}: {told} simulated, bench CPU so far {cpu_so_far():.0f} s",
          file=sys.stderr, flush=True)


class SimError(RuntimeError):
    """A simulation that did not give what the bench needs."""


class Corner:
    """The corner of this run, as signoff sets it in the environment."""

    def __init__(self):
        env = os.environ
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = env["SIGNOFF_DIR"]
        except KeyError as missing:
            raise SimError(f"not run by signoff: {missing} is not set")
        self.name = env.get("SIGNOFF_CORNER", "")
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.coil_q = float(env.get("SIGNOFF_COIL_Q", "nan"))
        seed = env.get("SIGNOFF_SEED", "").strip()
        self.seed = int(seed) if seed else 1
        os.makedirs(self.dir, exist_ok=True)

    def includes(self):
        """The two lines every deck starts with, after its title."""
        return f".include {self.header}\n.include {self.netlist}\n"


def level(name):
    """Path of a level file (cells/olas_NAME.spice) for `.include`."""
    path = os.path.join(ROOT, "cells", f"olas_{name}.spice")
    if not os.path.exists(path):
        raise SimError(f"missing level file {path}")
    return path


PAUSE_LINE = re.compile(r"^\s*(doAnalyses: pause requested|((run|tran) )?simulation interrupted)\s*$")
TROUBLE = re.compile(r"\berror\b|failed|simulation interrupted|timestep too small"
                     r"|could not find a valid modelname", re.I)


def check_log(deck, returncode, log, pauses=0):
    """Raise unless ngspice ended clean with exactly the pauses the deck asks
    for (a number, or a function of the log). A `stop when` pause prints two
    lines that would otherwise read as a failure."""
    lines = log.splitlines()
    want = pauses(log) if callable(pauses) else pauses
    paused = sum("condition met: stop" in ln for ln in lines)
    problems = [ln for ln in lines
                if TROUBLE.search(ln)
                and not (want and PAUSE_LINE.match(ln))
                and "no error" not in ln.lower()
                and not ln.lstrip().lower().startswith("warning")]
    if returncode != 0:
        tail = "\n".join(problems[:8] or lines[-8:])
        raise SimError(f"{deck} failed (exit {returncode}):\n{tail}")
    if paused != want:
        raise SimError(f"{deck}: {paused} pauses, {want} expected")
    if problems:
        raise SimError(f"{deck} failed:\n" + "\n".join(problems[:8]))


def figures_of(log):
    """The `name = number` lines of a log, by lower-case name."""
    figures = {}
    for ln in log.splitlines():
        m = LINE.match(ln)
        if m:
            figures[m.group(1).lower()] = float(m.group(2))
    return figures


def run(folder, deck_name, text, pauses=0):
    """Write DECK_NAME in FOLDER, run ngspice on it there and return its
    printed `name = value` figures and its whole log.

    A run that ngspice ends with an error, a measure that failed, or other
    pauses than `pauses` raises.
    """
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(folder, deck_name.rsplit(".", 1)[0] + ".log")
    progress(deck_name, text)
    proc = subprocess.run(["ngspice", "-b", deck_name], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as f:
        f.write(proc.stdout)
    progress(deck_name, text, ended=True)
    try:
        check_log(deck, proc.returncode, proc.stdout, pauses)
    except SimError as err:
        raise SimError(f"{err}\nlog: {log}")
    return figures_of(proc.stdout), proc.stdout


def workers():
    """Parallel ngspice runs inside one bench run (signoff already runs
    corners side by side, so a bench takes a few cores, not all)."""
    n = os.environ.get("OLAS_WORKERS")
    if n:
        return max(1, int(n))
    return max(1, min(4, (os.cpu_count() or 2) // 2))


def adc_pins(plus="clkp", minus="clkn"):
    """Deck lines that load the output buffer with the ADC's clock pins
    through the route estimate (benches/adc_pins.spice)."""
    path = os.path.join(ROOT, "benches", "adc_pins.spice")
    if not os.path.exists(path):
        raise SimError(f"missing ADC pins' load {path}")
    return f".include {path}\nXadc {plus} {minus} 0 olas_adc_pins\n"


def run_many(jobs):
    """Run [(folder, deck_name, text), ...] in parallel workers, one ngspice
    thread each; returns the results in order, or raises the first failure."""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [f.result() for f in futures]


def need(figures, *names):
    """The named figures of one run; a missing one is a failed simulation."""
    missing = [n for n in names if n.lower() not in figures]
    if missing:
        raise SimError(f"the run printed no {', '.join(missing)}")
    return [figures[n.lower()] for n in names]


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file as lists of floats (x1 y1 x2 y2 ...)."""
    rows = []
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if parts:
                try:
                    rows.append([float(p) for p in parts])
                except ValueError:
                    raise SimError(f"{path}: unreadable line {ln.strip()[:60]!r}")
    if not rows:
        raise SimError(f"{path} holds no data")
    return list(map(list, zip(*rows)))


def report(figures):
    """Print figures as signoff reads them: `name = number`, one a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(body):
    """Run a bench body; a failed simulation exits non-zero with its reason."""
    try:
        body(Corner())
    except SimError as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
