"""Deck pieces shared by the whole-macro benches: host sources, the macro and its loads."""

from pathlib import Path

PERIOD = 20e-9
HIGH = 10e-9
FIRST_EDGE = 10e-9          # CLK starts low and rises at 10 ns, 30 ns, ...
SETUP = 8e-9                # host inputs change 8 ns before the edge that samples them
EDGE = 100e-12
R_SOURCE = "1k"
C_WIRE = "10f"             # wire from the host to each pin
CHECKER = 0x5555            # even words; odd words hold the complement

# Solver options of the whole-macro runs, tried in turn while ngspice stops on its time step.
# The stops are deterministic for a deck and come back with the sparse solver too, and each
# of these got through every stop that the one before it hit, at 1.5 and 2 times the cost.
SOLVER_ATTEMPTS = ["method=gear klu", "method=gear klu reltol=3e-4", "method=gear klu maxord=1"]
# Largest time step of the awake runs. At 1 ns ngspice stopped on its time step at a clock edge
# or a latch firing in some decks (address at ff_hot, the inverse checkerboard's read at
# fs_hot, a write run without the sequencer at tt), and at 500 ps each of those finished on
# its first set of options, for about 5% more CPU in a run that finished at 1 ns too.
MAX_STEP = "500p"
# Runs through the wake, where VDDP ramps: they stopped at the default reltol, and at a 1 ns
# maximum step they stopped on an internal node of the ISO register.
WAKE_ATTEMPTS = ["method=gear klu reltol=3e-4", "method=gear klu maxord=1"]
WAKE_MAX_STEP = "500p"


def ns(t):
    return f"{t * 1e9:.6g}n"


def edge_time(index, first=FIRST_EDGE):
    return first + index * PERIOD


def checkerboard(word, inverse=False):
    value = CHECKER if word % 2 == 0 else CHECKER ^ 0xFFFF
    return value ^ 0xFFFF if inverse else value


def level(bit):
    return "{vdd}" if bit else "0"


def pwl(steps):
    """PWL text from (time, level) steps; each change takes one EDGE."""
    points = [f"0 {steps[0][1]}"]
    current = steps[0][1]
    for time, value in steps[1:]:
        if value == current:
            continue
        points.append(f"{ns(time)} {current}")
        points.append(f"{ns(time + EDGE)} {value}")
        current = value
    return "pwl(" + " ".join(points) + ")"


def source(name, steps, node=None, wire=None):
    """A host driver: PWL source, source resistance and the pin's wire."""
    node = node or name
    return [f"v{name} {name}_src 0 {pwl(steps)}", f"r{name} {name}_src {node} {R_SOURCE}",
            f"c{name} {node} 0 {wire or C_WIRE}"]


def host_sources(cycles, first=FIRST_EDGE):
    """CE, WE, A and D for a list of (ce, we, address, data) cycles, the first sampled at `first`.

    A cycle whose inputs would change before time 0 holds its levels from the start.
    """
    signals = {"ce": [(0.0, "0")], "we": [(0.0, "0")]}
    signals.update({f"a{i}": [(0.0, "0")] for i in range(4)})
    signals.update({f"d{i}": [(0.0, "0")] for i in range(16)})
    for index, (ce, we, address, data) in enumerate(cycles):
        change = edge_time(index, first) - SETUP
        values = {"ce": ce, "we": we}
        values.update({f"a{i}": (address >> i) & 1 for i in range(4)})
        values.update({f"d{i}": (data >> i) & 1 for i in range(16)})
        for name, bit in values.items():
            if change <= 0:
                signals[name] = [(0.0, level(bit))]
            else:
                signals[name].append((change, level(bit)))
    lines = ["* HOST INPUTS"]
    for name, steps in signals.items():
        lines += source(name, steps)
    return lines


def clock(first=FIRST_EDGE):
    return [f"vclk clk_src 0 pulse(0 {{vdd}} {ns(first)} {ns(EDGE)} {ns(EDGE)} "
            f"{ns(HIGH - EDGE)} {ns(PERIOD)})", f"rclk clk_src clk {R_SOURCE}", f"cclk clk 0 {C_WIRE}"]


def macro():
    pins = "clk ce we a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(16)) + " "
    pins += " ".join(f"q{i}" for i in range(16))
    lines = ["* MACRO", f"xmem {pins} sleep iso vdd 0 buka", "",
             "* OUTPUT LOADS ON THEIR OWN SUPPLY", "vload vdd_load 0 {vdd}"]
    for i in range(16):
        lines.append(f"xload{i} qload{i} q{i} vdd_load 0 sg13g2_inv_1")
        lines.append(f"cq{i} q{i} 0 20f")
    return lines


def sequencer():
    return ["* SEQUENCER ON ITS OWN SUPPLY", "vseq vdd_seq 0 {vdd}",
            "xseq clk rst_n sleep_req sleep iso ready vdd_seq 0 buka_sequencer"]


def column_node(bit, path):
    """A node inside column `bit`, whose netlist is the flat extraction (x1.n is x1_n there)."""
    return f"xmem.xcol{bit}." + path.replace(".", "_")


def cell_node(word, bit, side="q"):
    return column_node(bit, f"xcell{word}.{side}")


def sense_node(bit, name):
    return column_node(bit, f"xsense.{name}")


def min_into(name, value):
    return f"let {name} = ({name} lt {value})*{name} + ({name} ge {value})*{value}"


def max_into(name, value):
    return f"let {name} = ({name} gt {value})*{name} + ({name} le {value})*{value}"


class BenchError(Exception):
    pass


def environment():
    """The run folder, the header and netlist that signoff supplies, and the corner's supply."""
    import os
    from pathlib import Path

    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


# Operating-point statistics of every ngspice run of this bench, from its solver statistics:
# (run, operating-point iterations, whether gmin or source stepping was needed).
RUNS = []


def solver_statistics(deck):
    """The deck with `rusage all` as the last line of its control block."""
    head, _, tail = deck.rpartition("\n.endc")
    return deck if not _ or "rusage" in head else head + "\nrusage all\n.endc" + tail


def operating_point_iterations(log):
    """Newton iterations of the operating point: all iterations less the transient's."""
    import re

    total = re.findall(r"^Total iterations = (\d+)", log, re.M)
    transient = re.findall(r"^Transient iterations = (\d+)", log, re.M)
    return int(total[-1]) - int(transient[-1]) if total and transient else None


def ngspice(folder, name, deck):
    """Runs one deck in batch mode and returns its log, raising on any sign of failure.

    Every run ends with its solver statistics in its log, and its operating point's iterations
    are kept in RUNS for the bench's figures.
    """
    import subprocess

    path = folder / f"{name}.sp"
    path.write_text(solver_statistics(deck))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # ngspice can exit 0 after an error in batch mode, so the log is read as well.
    lowered = log.lower()
    failed = any(line.strip().startswith("error") or "error:" in line for line in lowered.splitlines())
    # A DC sweep's iterations are not an operating point's, and a stopped run's are not whole,
    # so only transient runs that finished are counted.
    stepping = "starting dynamic gmin stepping" in lowered or "starting source stepping" in lowered
    transient = any(line.strip().startswith("tran ") for line in deck.splitlines())
    counted = transient and not failed and result.returncode == 0 and "interrupted" not in lowered
    RUNS.append((name, operating_point_iterations(log) if counted else None, stepping))
    if result.returncode != 0 or failed or "interrupted" in lowered or "gmin stepping failed" in lowered:
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    if "transient op" in lowered:
        raise BenchError(f"{name}: operating point fell back to a transient start, see {name}.log")
    return log


def ngspice_settled(folder, name, build, attempts=None):
    """Runs build(options) with each set of solver options in turn until ngspice finishes.

    Only a stop on the time step moves on to the next set; any other failure is raised at
    once. Every attempt keeps its deck and log, and the number of attempts is returned.
    """
    attempts = attempts or SOLVER_ATTEMPTS
    for index, options in enumerate(attempts):
        run = name if index == 0 else f"{name}_attempt{index + 1}"
        try:
            return ngspice(folder, run, build(options)), index + 1
        except BenchError:
            log = (folder / f"{run}.log").read_text().lower()
            if "timestep too small" not in log or index == len(attempts) - 1:
                raise
    raise BenchError(f"{name}: no solver options given")


def deck_end(options, saved, control):
    """The options, saved vectors and control block that close a whole-macro deck."""
    return ["", f".options {options}", ".save " + " ".join(saved), ".control", *control,
            ".endc", ".end", ""]


def run_bench(name, work, digits=".4f"):
    """Runs work() of a command bench and prints each figure it returns as 'name = value'.

    work returns its figures by name, a number or a string already formatted. A BenchError
    goes to stderr and the bench exits 1, so that no figure is printed from a failed run.
    """
    import sys

    try:
        figures = work()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    # the costliest operating point of the bench's runs, and how many of them needed stepping
    iterations = [count for _, count, _ in RUNS if count is not None]
    if iterations:
        figures["op_iterations"] = str(max(iterations))
    if RUNS:
        figures["op_stepping_runs"] = str(sum(stepping for _, _, stepping in RUNS))
    for figure, value in figures.items():
        print(f"{figure} = {value if isinstance(value, str) else format(value, digits)}")
    for run, count, stepping in RUNS:
        iterations = "stopped" if count is None else f"{count} iterations"
        print(f"{run}: operating point {iterations}{', through stepping' if stepping else ''}", file=sys.stderr)
    return 0


def printed(log, name):
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip() == name:
            return float(right.split()[0])
    raise BenchError(f"{name} was not printed")


# DEFINED START

def cell_state(stores_one, high=None):
    """Holds the low node of every cell at 0 V during the operating point.

    With `high`, the high node is given as well.
    """
    lines = []
    for word in range(16):
        for bit in range(16):
            low, other = ("qb", "q") if stores_one(word, bit) else ("q", "qb")
            line = f".ic v({cell_node(word, bit, low)})=0"
            if high:
                line += f" v({cell_node(word, bit, other)})={high}"
            lines.append(line)
    return lines


# STARTING GUESSES
# Every node that no .ic holds starts from a nodeset, typed out by scripts/make_nodesets.py
# from a run at tt, so that the first Newton solve converges in a few iterations. Without them
# the operating point of every run that starts asleep, and of every checkerboard run, fell
# into gmin stepping: 388 iterations and about 87 CPU-seconds for the checkerboard's write run
# at tt, against 7 with them. Each file holds one state; the cells' own nodes are left out of
# them, since each deck sets its pattern itself.
NODESETS = Path(__file__).resolve().parent
AWAKE_NODESET = NODESETS / "awake.nodeset"                  # macro powered, host idle
SLEEP_NODESET = NODESETS / "sleep.nodeset"                  # macro in the settled sleep state
SEQUENCER_AWAKE_NODESET = NODESETS / "sequencer_awake.nodeset"  # READY, after its reset wake
SEQUENCER_SLEEP_NODESET = NODESETS / "sequencer_sleep.nodeset"  # SLEEP and ISO high
SEQUENCER_RESET_NODESET = NODESETS / "sequencer_reset.nodeset"  # in reset, clock low
# wake_forced has no nodeset: in its forced start the sense amplifiers' set nodes have more than
# one solution, and a nodeset from tt chose another one than gmin stepping does at ff_hot (the
# highest word line 1.18 against 3.34 mV), so it would decide a state that the deck does not set.


def nodesets(*files):
    return ["* STARTING GUESS", *(f".include {path}" for path in files)]


def nodeset_level(path, node):
    """The level that a nodeset file gives one node, as written there."""
    import re

    match = re.search(rf"v\({re.escape(node)}\)=(\S+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path.name} gives no level for {node}")
    return match.group(1)


def awake_state(stores_one, iso=False):
    """Initial conditions of the powered macro, with the header on and every cell decided.

    Without them the operating point is solved from a zero guess in which the periphery sees
    its supply only through the header, and for some mismatch draws at ss_cold no gmin or
    source stepping reached it. A bare operating point also leaves every nominal cell at its
    metastable point, and the cells then flip together a few ns into the run. The output
    latches start cleared, as ISO leaves them after the sequencer's reset; left free they made
    the operating point singular for most mismatch draws of the new sense amplifier. A start
    with uic from these alone is no substitute: the kit's capacitors and the PSP devices
    have internal nodes that uic starts at 0 V, and VDDP fell to 0.13 V in the first step.
    """
    high, low = ("{vdd}", "0") if iso else ("0", "{vdd}")
    latches = [f".ic v({sense_node(bit, 'hold')})=0 v({sense_node(bit, 'hold_b')})={{vdd}}"
               for bit in range(16)]
    return ["* POWERED START", ".ic v(xmem.vddp)={vdd} v(xmem.vdda)={vdd}",
            ".ic v(xmem.xpower.gate)=0 v(xmem.xpower.sleep_b)={vdd}",
            f".ic v(xmem.xpower.iso_b)={low} v(xmem.iso_ao)={high}", *latches,
            *cell_state(stores_one, "{vdd}")]


# NETLISTS OF A RUN

# Blocks around the column that stay schematics; a configuration may leave them to the bench.
PERIPHERY = ("row_decoder", "control", "power_switch")


def periphery(folder, netlist):
    """Writes the periphery's schematics that signoff did not supply, and returns their text.

    The column's configuration lists the drawn column alone in its read bench, so that its row
    is judged on the extraction, and the bench brings the decoder, control and power switch
    itself. Their kit devices are called as the kit's subcircuits, as signoff calls them.
    """
    import re

    root = Path(__file__).resolve().parent.parent
    supplied = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    lines = ["* Periphery schematics from netlist/, written by bench/host.py for this run"]
    for name in PERIPHERY:
        if name in supplied:
            continue
        for line in (root / "netlist" / f"{name}.spice").read_text().splitlines():
            line = line.split(";")[0].rstrip()
            lines.append("X" + line if re.match(r"^M\S*\s.*\bsg13_(lv|hv)_[np]mos\b", line, re.I) else line)
    text = "\n".join(lines) + "\n"
    (folder / "periphery.spice").write_text(text)
    return text


def kit_cells(folder, netlist):
    """Copies the kit's subcircuits that the netlists use and signoff did not supply.

    The periphery that signoff did not supply is written beside them first.
    """
    import os
    import re
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    sources = [Path(netlist)] + [root / "netlist" / f"{name}.spice" for name in ("buka", "buka_sequencer")]
    text = "\n".join(path.read_text() for path in sources) + "\n" + periphery(folder, netlist)
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    wanted = set(re.findall(r"^X\S*\s.*\b(sg13g2_\w+)\s*$", text, re.M | re.I)) - defined
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*", library.read_text(), re.M | re.S | re.I):
        if match.group(1) in wanted:
            found[match.group(1)] = match.group(0)
    if wanted - set(found):
        raise BenchError(f"kit cells not found: {' '.join(sorted(wanted - set(found)))}")
    (folder / "kit_cells.spice").write_text("\n".join(found.values()) + "\n")


def drawn_column(netlist):
    """Stops the bench unless the column in signoff's netlist is the flat extracted one.

    The benches probe the column's inner nodes by their extracted names, and their rows are
    meant for the drawn column in all 16 places.
    """
    import re
    from pathlib import Path

    match = re.search(r"^\.subckt column\b.*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not match or re.search(r"\bbitcell\s*$", match.group(0), re.M | re.I):
        raise BenchError(f"{netlist} does not hold the extracted column")


def project_includes(header, netlist, folder):
    from pathlib import Path

    drawn_column(netlist)
    root = Path(__file__).resolve().parent.parent
    files = ["buka", "buka_sequencer"]
    return [f".include {header}", f".include {netlist}", f".include {folder / 'periphery.spice'}",
            f".include {folder / 'kit_cells.spice'}"] + [
        f".include {root / 'netlist' / (name + '.spice')}" for name in files]


# SETTLED SLEEP STATE

def sequencer_flops():
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parent.parent / "netlist/buka_sequencer.spice").read_text()
    return [name.lower() for name in re.findall(r"^(X\S+)\s.*sg13g2_dfrbpq_\d\s*$", text, re.M)]


def sequencer_sleep_state(folder, header, netlist, asleep=True):
    """Slave-latch levels of the sequencer's registers once it sits in sleep, from its own run.

    With asleep=False the levels are those of the awake sequencer after its reset wake.
    """
    request = edge_time(4) + 1e-9
    stop = edge_time(8) + 5e-9
    flops = sequencer_flops()
    request_steps = [(0.0, "0"), (request, "{vdd}")] if asleep else [(0.0, "0")]
    lines = ["sequencer alone from reset into sleep", *project_includes(header, netlist, folder), "",
             *sequencer(), *source("rst_n", [(0.0, "0"), (5e-9, "{vdd}")]),
             *source("sleep_req", request_steps), *clock(), "", *nodesets(SEQUENCER_RESET_NODESET), "",
             ".options method=gear klu reltol=1e-4",
             ".save v(sleep) v(iso) v(ready) " + " ".join(f"v(xseq.{f}.net5)" for f in flops),
             ".control", f"tran 50p {ns(stop)} 0 200p"]
    for vector in ["v(sleep)", "v(iso)", "v(ready)"] + [f"v(xseq.{f}.net5)" for f in flops]:
        lines += [f"meas tran end_value find {vector} at={ns(stop)}", f'echo "{vector} = $&end_value"']
    name = "sequencer_sleep" if asleep else "sequencer_awake"
    log = ngspice(folder, name, "\n".join(lines + [".endc", ".end", ""]))
    state = {f: printed(log, f"v(xseq.{f}.net5)") for f in flops}
    supply = printed(log, "v(ready)") + printed(log, "v(iso)") + printed(log, "v(sleep)")
    if asleep and (printed(log, "v(sleep)") < printed(log, "v(iso)") / 2 or printed(log, "v(ready)") > 0.1):
        raise BenchError("the sequencer did not reach sleep in its own run")
    if not asleep and (printed(log, "v(ready)") < supply / 2 or max(printed(log, "v(iso)"), printed(log, "v(sleep)")) > 0.1):
        raise BenchError("the sequencer did not wake from its reset in its own run")
    return state


def sleep_state(stores_one, vdd, flop_levels=None, guesses=True):
    """Initial conditions for every cell (and sequencer register) of the settled sleep state.

    A nodeset is not enough here: when the first Newton solve fails, gmin stepping drops it
    and lands every cell on its metastable point. So the low node of every cell is held at
    0 V by .ic during the operating point, where it carries no current, and the high node is
    left free to settle at VDDA with the clamp, from a guess at VDDA's level in the sleep
    nodeset (with guesses=False, from no guess).
    """
    highs = []
    if guesses:
        guess = nodeset_level(SLEEP_NODESET, "xmem.vdda")
        for word in range(16):
            for bit in range(16):
                node = cell_node(word, bit, "q" if stores_one(word, bit) else "qb")
                highs.append(f".nodeset v({node})={guess}")
    return ["* SLEEP STATE", *cell_state(stores_one), *highs, *flop_state(vdd, flop_levels)]


def flop_state(vdd, flop_levels=None, block="xseq"):
    """Every node of each register's slave side, consistent with its stored level.

    The registers are the kit's sg13g2_dfrbpq and sg13g2_dfrbp cells of the sequencer, or of
    the control block with block="xmem.xcontrol"; both have the same inner nodes.
    """
    lines = []
    # Holding only the storage pair left the operating point unsolvable at ss_cold.
    for flop, level_now in (flop_levels or {}).items():
        node = f"{block}.{flop}"
        if level_now > vdd / 2:
            held = {"net5": vdd, "net2": 0, "net1": 0, "net3": vdd, "net11": 0}
        else:
            held = {"net5": 0, "net2": vdd, "net1": vdd, "net12": 0, "net11": 0, "net3": 0}
        lines.append(".ic " + " ".join(f"v({node}.{net})={value}" for net, value in held.items()))
    return lines


def sleeping_macro(header, netlist, folder):
    """The macro alone with SLEEP and ISO high, the clock stopped low and the host idle."""
    return [*project_includes(header, netlist, folder), "",
            "* SUPPLY AND SLEEP CONTROLS", "vdd vdd 0 {vdd}",
            *source("sleep", [(0.0, "{vdd}")]), *source("iso", [(0.0, "{vdd}")]),
            "", "* HOST IDLE, CLOCK STOPPED LOW", *source("clk", [(0.0, "0")]),
            *host_sources([]), "", *macro(), "", *nodesets(SLEEP_NODESET), ""]


def settle_check(control, start, end):
    """Control lines that print VDDA and its drift over the sleep window."""
    return control + [
        f"meas tran vdda_start find v(xmem.vdda) at={ns(start)}",
        f"meas tran vdda_end find v(xmem.vdda) at={ns(end)}",
        "let drift_mv = abs(vdda_end - vdda_start)*1000",
        'echo "vdda_sleep_v = $&vdda_end"', 'echo "vdda_drift_mv = $&drift_mv"']
