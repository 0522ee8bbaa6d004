"""Deck pieces shared by the whole-macro benches: host sources, the macro and its loads."""

PERIOD = 20e-9
HIGH = 10e-9
FIRST_EDGE = 10e-9          # CLK starts low and rises at 10 ns, 30 ns, ...
SETUP = 8e-9                # host inputs change 8 ns before the edge that samples them
EDGE = 100e-12
R_SOURCE = "1k"
C_WIRE = "10f"             # wire from the host to each pin
CHECKER = 0x5555            # even words; odd words hold the complement

INCLUDES = [".include ../netlist/bitcell.spice", ".include ../netlist/column.spice",
            ".include ../netlist/buka.spice"]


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
    """CE, WE, A and D for a list of (ce, we, address, data) cycles, the first sampled at `first`."""
    signals = {"ce": [(0.0, "0")], "we": [(0.0, "0")]}
    signals.update({f"a{i}": [(0.0, "0")] for i in range(4)})
    signals.update({f"d{i}": [(0.0, "0")] for i in range(16)})
    for index, (ce, we, address, data) in enumerate(cycles):
        change = edge_time(index, first) - SETUP
        values = {"ce": ce, "we": we}
        values.update({f"a{i}": (address >> i) & 1 for i in range(4)})
        values.update({f"d{i}": (data >> i) & 1 for i in range(16)})
        for name, bit in values.items():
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


def cell_node(word, bit, side="q"):
    return f"xmem.xcol{bit}.xcell{word}.{side}"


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


def ngspice(folder, name, deck):
    """Runs one deck in batch mode and returns its log, raising on any sign of failure."""
    import subprocess

    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice can exit 0 after an error in batch mode, so the log is read as well.
    lowered = log.lower()
    failed = any(line.strip().startswith("error") or "error:" in line for line in lowered.splitlines())
    if result.returncode != 0 or failed or "interrupted" in lowered or "gmin stepping failed" in lowered:
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    if "transient op" in lowered:
        raise BenchError(f"{name}: operating point fell back to a transient start, see {name}.log")
    return log


def printed(log, name):
    for line in log.splitlines():
        left, _, right = line.partition("=")
        if left.strip() == name:
            return float(right.split()[0])
    raise BenchError(f"{name} was not printed")


# DEFINED START

def cell_state(stores_one):
    """Holds the low node of every cell at 0 V during the operating point."""
    lines = []
    for word in range(16):
        for bit in range(16):
            low = "qb" if stores_one(word, bit) else "q"
            lines.append(f".ic v({cell_node(word, bit, low)})=0")
    return lines


def awake_state(stores_one, iso=False):
    """Initial conditions of the powered macro, with the header on and every cell decided.

    Without them the operating point is solved from a zero guess in which the periphery sees
    its supply only through the header, and for some mismatch draws at ss_cold no gmin or
    source stepping reached it. A bare operating point also leaves every nominal cell at its
    metastable point, and the cells then flip together a few ns into the run. The output
    latches start cleared, as ISO leaves them after the sequencer's reset; left free they made
    the operating point singular for most mismatch draws of the new sense amplifier.
    """
    high, low = ("{vdd}", "0") if iso else ("0", "{vdd}")
    latches = [f".ic v(xmem.xcol{bit}.xsense.hold)=0 v(xmem.xcol{bit}.xsense.hold_b)={{vdd}}"
               for bit in range(16)]
    return ["* POWERED START", ".ic v(xmem.vddp)={vdd} v(xmem.vdda)={vdd}",
            ".ic v(xmem.xpower.gate)=0 v(xmem.xpower.sleep_b)={vdd}",
            f".ic v(xmem.xpower.iso_b)={low} v(xmem.iso_ao)={high}", *latches, *cell_state(stores_one)]


# SETTLED SLEEP STATE

def kit_cells(folder, netlist):
    """Copies the kit's subcircuits that the netlists use and signoff did not supply."""
    import os
    import re
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    sources = [Path(netlist)] + [root / "netlist" / f"{name}.spice" for name in ("buka", "buka_sequencer")]
    text = "\n".join(path.read_text() for path in sources)
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I))
    wanted = set(re.findall(r"^X\S*\s.*\b(sg13g2_\w+)\s*$", text, re.M | re.I)) - defined
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*", library.read_text(), re.M | re.S | re.I):
        if match.group(1) in wanted:
            found[match.group(1)] = match.group(0)
    if wanted - set(found):
        raise BenchError(f"kit cells not found: {' '.join(sorted(wanted - set(found)))}")
    (folder / "kit_cells.spice").write_text("\n".join(found.values()) + "\n")


def project_includes(header, netlist, folder):
    from pathlib import Path

    root = Path(__file__).resolve().parent.parent
    files = ["bitcell", "column", "buka", "buka_sequencer"]
    return [f".include {header}", f".include {netlist}", f".include {folder / 'kit_cells.spice'}"] + [
        f".include {root / 'netlist' / (name + '.spice')}" for name in files]


def sequencer_flops():
    import re
    from pathlib import Path

    text = (Path(__file__).resolve().parent.parent / "netlist/buka_sequencer.spice").read_text()
    return [name.lower() for name in re.findall(r"^(X\S+)\s.*sg13g2_dfrbpq_\d\s*$", text, re.M)]


def sequencer_sleep_state(folder, header, netlist):
    """Slave-latch levels of the sequencer's registers once it sits in sleep, from its own run."""
    request = edge_time(4) + 1e-9
    stop = edge_time(8) + 5e-9
    flops = sequencer_flops()
    lines = ["sequencer alone from reset into sleep", *project_includes(header, netlist, folder), "",
             *sequencer(), *source("rst_n", [(0.0, "0"), (5e-9, "{vdd}")]),
             *source("sleep_req", [(0.0, "0"), (request, "{vdd}")]), *clock(), "",
             ".options method=gear klu reltol=1e-4 itl1=1000",
             ".save v(sleep) v(iso) v(ready) " + " ".join(f"v(xseq.{f}.net5)" for f in flops),
             ".control", f"tran 50p {ns(stop)} 0 200p"]
    for vector in ["v(sleep)", "v(iso)", "v(ready)"] + [f"v(xseq.{f}.net5)" for f in flops]:
        lines += [f"meas tran end_value find {vector} at={ns(stop)}", f'echo "{vector} = $&end_value"']
    log = ngspice(folder, "sequencer_sleep", "\n".join(lines + [".endc", ".end", ""]))
    state = {f: printed(log, f"v(xseq.{f}.net5)") for f in flops}
    if printed(log, "v(sleep)") < printed(log, "v(iso)") / 2 or printed(log, "v(ready)") > 0.1:
        raise BenchError("the sequencer did not reach sleep in its own run")
    return state


def sleep_state(stores_one, vdd, flop_levels=None):
    """Initial conditions for every cell (and sequencer register) of the settled sleep state.

    A nodeset is not enough here: when the first Newton solve fails, gmin stepping drops it
    and lands every cell on its metastable point. So the low node of every cell is held at
    0 V by .ic during the operating point, where it carries no current, and the high node is
    left free to settle at VDDA with the clamp.
    """
    lines = ["* SLEEP STATE", *cell_state(stores_one)]
    # Every node of a register's slave side is given, consistent with its state. Holding only
    # the storage pair left the operating point unsolvable at ss_cold.
    for flop, level_now in (flop_levels or {}).items():
        node = f"xseq.{flop}"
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
            *host_sources([]), "", *macro(), ""]


def settle_check(control, start, end):
    """Control lines that print VDDA and its drift over the sleep window."""
    return control + [
        f"meas tran vdda_start find v(xmem.vdda) at={ns(start)}",
        f"meas tran vdda_end find v(xmem.vdda) at={ns(end)}",
        "let drift_mv = abs(vdda_end - vdda_start)*1000",
        'echo "vdda_sleep_v = $&vdda_end"', 'echo "vdda_drift_mv = $&drift_mv"']
