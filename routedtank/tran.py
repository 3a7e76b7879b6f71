"""The QVCO's tran bench, which signoff runs as a command at every corner and sample.

    python3 -m routedtank.tran

It writes a deck of benches/tran.sp with signoff's header and netlist and
the K elements of the tank coils in $SIGNOFF_DIR, runs it in ngspice up to a
stop chosen from the sample and the phase, and prints the figures of
routedtank.measure. A Monte Carlo sample
stops at the shortest length. A nominal run goes on in steps until its phase
is decided, leaves quadrature, lies far from it or beats, or reaches the
longest length.
"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from routedtank import inductor, measure
from routedtank.characterise.spice import SpiceError
from routedtank.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BODY = ROOT / "benches" / "tran.sp"
SIZES = ROOT / "params" / "qvco_sizes.toml"
DECK = "tran_run.sp"
WAVEFORMS = "tran.txt"
CHECKPOINT = "checkpoint.txt"
LOG = "ngspice.out"
STEP = "10p"

# the amplitude window of the last 32 cycles must follow the settled envelope,
# which settles last at 125 C (14.3 ns at ss_hot, VTUNE 0.6 V, in the timed CI
# run of 282aef9) and by 11.6 ns at 27 and -40 C; the 90 samples of the CI run
# of 08e581a, cut and measured again, all give their amplitude from 17 ns on
# and one fails at 16 ns
SAMPLE_NS = 18
NOMINAL_NS = 20
HOT_NS = 22
HOT_C = 100.0
# from the seed the phase at VTUNE 1.2 V is decided from about 50 ns at tt and,
# with a lock time constant of 50 to 150 ns, from about 190 ns at ss_hot
CHECK_STEP_NS = 10
LONGEST_NS = 300

# a pair that has moved this far from the seed's side of quadrature is heading
# for another lock; the in_phase_coupling fault at tt and VTUNE 0.6 V swings
# from near anti-phase through -90 deg and is still undecided at 300 ns
FAR_DEG = 20.0

CELL = "qvco"
# the inductor2 halves of each core, from its positive output to its negative
HALVES = {1: ("xl1n", "xl1s"), 2: ("xl2e", "xl2w")}
COUPLINGS = ("k_halves", "k_cores")
OUTPUTS = ("v(ip)", "v(in)", "v(qp)", "v(qn)")
COLUMNS = {
    "en": "v(EN)", "vtune": "v(VTUNE)", "vdd": "v(VDD)", "idd": "-i(Vdd)",
    "ip": "v(IP)", "in": "v(IN)", "qp": "v(QP)", "qn": "v(QN)", "ibias": "v(IBIAS)",
    "nb": "v(xdut.nb)", "dref": "v(xdut.dref)",
    "well_a": "v(xdut.a)", "well_b": "v(xdut.b)", "well_c": "v(xdut.c)", "well_d": "v(xdut.d)",
    "x1p": "v(xdut.x1p)", "x1n": "v(xdut.x1n)", "x2p": "v(xdut.x2p)", "x2n": "v(xdut.x2n)",
    "t1": "v(xdut.t1)", "t2": "v(xdut.t2)", "s1": "v(xdut.s1)", "s2": "v(xdut.s2)",
    "vb1": "v(xdut.vb1)", "vb2": "v(xdut.vb2)", "enb": "v(xdut.enb)", "enn": "v(xdut.enn)",
}

# ngspice keeps every internal node of the kit's devices unless told otherwise, about
# 20 MB a nanosecond of this circuit, so only the vectors of the columns are saved
VECTOR = re.compile(r"(?i)\b([vi])\(([^)]+)\)")
PROBE = re.compile(r"(?i)\bv\(xdut\.([^)]+)\)")

# ngspice prints these and goes back to its prompt; a halt at a breakpoint
# prints "simulation interrupted", which is not among them
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|undefined parameter|unable to open|could not find|cannot open|"
                     r"is not a valid .* line")
MARKER = "routedtank-ngspice-ready"
QUIT_TIMEOUT_S = 60
# share of a stop by which the written record may fall short of it
STOP_TOLERANCE = 1e-6


def stops_ns(sample, temp):
    """The stops (ns) of one run: the shortest length for a sample, then steps up to the longest for a nominal run."""
    if temp > HOT_C:
        first = HOT_NS
    else:
        first = SAMPLE_NS if sample else NOMINAL_NS
    if sample:
        return [first]
    later = range((first // CHECK_STEP_NS + 1) * CHECK_STEP_NS, LONGEST_NS + 1, CHECK_STEP_NS)
    return [first, *later]


def deck_text(header, netlist, body=BODY, coupling=()):
    """The run deck: the title of body, signoff's header and netlist, the circuit of body and the coupling lines."""
    lines = Path(body).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SpiceError(f"{body}: does not end with .end")
    if any(line.strip().lower().startswith(".control") for line in lines):
        raise SpiceError(f"{body}: holds a control section, which routedtank.tran writes itself")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:-1], *coupling,
                      lines[-1]]) + "\n"


def coil(instance):
    """The flattened name of the coil of the inductor2 instance of xdut."""
    return f"L.xdut.{instance}.{inductor.COIL}"


def coupling(sizes=SIZES):
    """K lines that couple the coils of the tank halves, with the factors of [floorplan] in sizes.

    k_halves couples the two halves of each core, and k_cores each half of
    core 1 with each half of core 2. A factor that is missing, not a number
    or not within -1 to 1 fails.
    """
    sizes = Path(sizes)
    try:
        table = tomllib.loads(sizes.read_text()).get("floorplan")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{sizes}: cannot be read ({error})") from None
    if not isinstance(table, dict):
        raise SpiceError(f"{sizes}: no table [floorplan]")
    factors = {}
    for key in COUPLINGS:
        value = table.get(key)
        if value is None:
            raise SpiceError(f"{sizes}: [floorplan] {key} is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not -1 <= value <= 1:
            raise SpiceError(f"{sizes}: [floorplan] {key} = {value!r} is not a coupling factor")
        factors[key] = float(value)

    lines = [f"* coupling of the tank coils, from [floorplan] of {sizes.name} (make sizing)"]
    for core, (first, second) in HALVES.items():
        lines.append(f"Khalves{core} {coil(first)} {coil(second)} {factors['k_halves']!r}")
    for first in HALVES[1]:
        for second in HALVES[2]:
            lines.append(f"Kcores_{first[1:]}_{second[1:]} {coil(first)} {coil(second)} {factors['k_cores']!r}")
    return lines


class Ngspice:
    """One ngspice in pipe mode, given one command at a time, with everything it prints kept in a log."""

    def __init__(self, deck, log):
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        deck = Path(deck)
        self.log_path = Path(log)
        self.log = open(self.log_path, "w", buffering=1)
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("", "loading the deck")

    def command(self, text, what=None):
        """Run text and return the lines that it printed. A failure, or ngspice ending, raises SpiceError."""
        what = what or f"'{text}'"
        try:
            self.process.stdin.write(f"{text}\necho {MARKER}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice ended before {what}; see {self.log_path}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice ended during {what}; see {self.log_path}")
            self.log.write(line)
            if line.strip() == MARKER:
                break
            lines.append(line)
        failed = [line.strip() for line in lines if FAILURE.search(line)]
        if failed:
            raise SpiceError(f"ngspice failed during {what} ({failed[0][:160]}); see {self.log_path}")
        return lines

    def quit(self):
        """End ngspice. An exit code other than 0 raises SpiceError."""
        try:
            rest, _ = self.process.communicate("quit\n", timeout=QUIT_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice did not quit within {QUIT_TIMEOUT_S} s; see {self.log_path}") from None
        self.log.write(rest or "")
        if self.process.returncode != 0:
            raise SpiceError(f"ngspice quit with exit code {self.process.returncode}; see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.communicate()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def saved(columns):
    """The vectors that the expressions of columns read, by the names that ngspice's save takes."""
    names = []
    for expression in columns.values():
        found = VECTOR.findall(expression)
        if not found:
            raise SpiceError(f"the column expression {expression!r} reads no v() or i()")
        names += [name if kind.lower() == "v" else f"{name}#branch" for kind, name in found]
    return list(dict.fromkeys(name.lower() for name in names))


def cell_body(netlist, cell=CELL):
    """The text of cell's subcircuit in netlist, continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"{netlist}: cannot be read ({error})") from None
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s(.*?)^\.ends", text)
    if not body:
        raise SpiceError(f"{netlist}: no subcircuit {cell}")
    return body.group(1).replace("\n+", " ")


def unprobed(netlist, columns, cell=CELL):
    """The inner nets of instance xdut that columns probe and that cell's subcircuit in netlist does not hold.

    ngspice saves a missing node without a word and fails only when the
    column is written, at the end of the whole run, so they are found first.
    """
    words = set(cell_body(netlist, cell).lower().split())
    return sorted({name.lower() for expression in columns.values() for name in PROBE.findall(expression)} - words)


def uncoupled(netlist, cell=CELL):
    """The halves of HALVES that cell's subcircuit in netlist does not hold as inductor2 instances."""
    found = set()
    for line in cell_body(netlist, cell).lower().splitlines():
        words = [word for word in line.split() if "=" not in word]
        if len(words) == 5 and words[-1] == "inductor2":
            found.add(words[0])
    return [name for pair in HALVES.values() for name in pair if name not in found]


def written(simulator, path, columns, stop_s):
    """The columns up to now, as wrdata writes them to path. A record that ends before stop_s fails."""
    path.unlink(missing_ok=True)
    simulator.command(f"wrdata {path.name} {' '.join(columns)}")
    record = measure.read_waveforms(path, [column.lower() for column in columns])
    if record["time"][-1] < stop_s * (1 - STOP_TOLERANCE):
        raise SpiceError(f"the run ends at {1e9 * record['time'][-1]:.4g} ns, before its stop at {1e9 * stop_s:.4g} ns")
    return record


def run(deck, stops, finished, columns, outputs=OUTPUTS):
    """Run deck to the first stop (ns) at which finished(record of outputs) holds, or to the last stop.

    columns maps names to the expressions that are written to WAVEFORMS
    beside the deck. Returns the stop reached, in ns.
    """
    deck = Path(deck)
    folder = deck.parent
    unsaved = set(saved(dict(enumerate(outputs)))) - set(saved(columns))
    if unsaved:
        raise SpiceError(f"the outputs read {', '.join(sorted(unsaved))}, which no column saves")
    with Ngspice(deck, folder / LOG) as simulator:
        for setting in ("set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"save {' '.join(saved(columns))}"):
            simulator.command(setting)
        for index, stop in enumerate(stops):
            last = index == len(stops) - 1
            if not last:
                simulator.command(f"stop when time > {stop}n")
            simulator.command(f"tran {STEP} {stops[-1]}n" if index == 0 else "resume")
            if last:
                break
            if finished(written(simulator, folder / CHECKPOINT, outputs, 1e-9 * stop)):
                break
            simulator.command("delete all")
        for name, expression in columns.items():
            simulator.command(f"let {name} = {expression}")
        written(simulator, folder / WAVEFORMS, list(columns), 1e-9 * stop)
        simulator.quit()
    return stop


def finished(record):
    """True where a longer run cannot change the quadrature figure.

    That is where the phase is decided, where the cores beat or the phase
    leaves quadrature, where the window's phase lies more than FAR_DEG from
    +90 deg, and where the outputs cannot be read, which the measurement of
    the whole record then refuses.
    """
    time = record["time"]
    i_diff = record["v(ip)"] - record["v(in)"]
    q_diff = record["v(qp)"] - record["v(qn)"]
    try:
        found = measure.quadrature(time, i_diff, q_diff)
    except MeasureError:
        return True
    far = found.q_output is not None and abs(measure.wrap(found.phase - 90.0)) > FAR_DEG
    return found.decided or found.final or far


def settings(environment):
    """(folder, header, netlist, sample, temp) from signoff's variables."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED", "SIGNOFF_TEMP")
               if name not in environment]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set; signoff runs this bench")
    try:
        temp = float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is not a temperature") from None
    if not math.isfinite(temp):
        raise SpiceError(f"SIGNOFF_TEMP = {environment['SIGNOFF_TEMP']!r} is not a temperature")
    seed = environment["SIGNOFF_SEED"].strip()
    if seed and not seed.isdigit():
        raise SpiceError(f"SIGNOFF_SEED = {seed!r} is not a seed")
    return (Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
            bool(seed), temp)


def main(argv=None, environment=None):
    parser = measure.Parser(description=__doc__.splitlines()[0])
    parser.add_argument("--manifest", default=str(measure.MANIFEST))
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    try:
        folder, header, netlist, sample, temp = settings(environment)
        manifest = measure.read_manifest(args.manifest)
        missing = unprobed(netlist, COLUMNS)
        if missing:
            raise SpiceError(f"{netlist}: {CELL} has no net {', '.join(missing)}, which the bench probes")
        absent = uncoupled(netlist)
        if absent:
            raise SpiceError(f"{netlist}: {CELL} has no inductor2 {', '.join(absent)}, which the bench couples")
        deck = folder / DECK
        deck.write_text(deck_text(header, netlist, coupling=coupling()))
        stop = run(deck, stops_ns(sample, temp), finished, COLUMNS)
        report = measure.tran(measure.read_waveforms(folder / WAVEFORMS, measure.TRAN_COLUMNS), manifest)
    except (SpiceError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"run_ns = {stop}")
    return measure.print_report(report)


if __name__ == "__main__":
    sys.exit(main())
