"""Checkerboard through write, sleep entry, 500 ns of settled sleep, wake and read.

Five runs, each starting from the state the one before it ended in: the write run (writes and
sleep entry), the sleep run (500 ns with the clock stopped), the wake run (release to READY)
and two read runs of eight words each.

Run from the project root by signoff as a command bench; --inverse stores the complement.
"""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402
from host import BenchError, ns  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SLEEP_NS = 500              # the sleep run, with the clock stopped
RELEASE_EDGE = 10e-9        # in the wake run the clock restarts here, 10 ns more of sleep
FLAT_MV = 10               # VDDA drift allowed over the sleep window
# The control block's registers, handed from the first read run to the second
CONTROL_REGISTERS = ["xce", "xwe"] + [f"xa{bit}" for bit in range(4)] + [f"xd{bit}" for bit in range(16)]


def write_deck(header, netlist, folder, inverse, awake_flops, options):
    # 16 writes from the awake state, then a sleep request sampled by E0 at edge 16
    cycles = [(1, 1, word, host.checkerboard(word, inverse)) for word in range(16)]
    cycles += [(0, 0, 0, 0)] * 3
    request = host.edge_time(15) + 1e-9
    stop = host.edge_time(18) + 10e-9
    cells = [(word, bit) for word in range(16) for bit in range(16)]
    flops = host.sequencer_flops()
    vdd = float(os.environ["SIGNOFF_VDD"])

    lines = ["checkerboard write and sleep entry", *host.project_includes(header, netlist, folder), "",
             "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "0"), (request, "{vdd}")])
    lines += [""] + host.clock() + [""] + host.host_sources(cycles) + [""] + host.macro() + [""]
    # every cell starts with the opposite of what it is written
    lines += host.awake_state(lambda word, bit: not (host.checkerboard(word, inverse) >> bit) & 1)
    lines += ["* AWAKE SEQUENCER", *host.flop_state(vdd, awake_flops)]
    lines += host.nodesets(host.AWAKE_NODESET, host.SEQUENCER_AWAKE_NODESET)
    saved = ["v(xmem.vdda)", "v(xmem.vddp)", "v(sleep)", "v(iso)", "v(ready)"]
    saved += [f"v({host.cell_node(w, b)})" for w, b in cells]
    saved += [f"v({host.cell_node(w, b, 'qb')})" for w, b in cells]
    saved += [f"v(xseq.{flop}.net5)" for flop in flops]
    control = [f"tran 100p {ns(stop)} {ns(stop - 1e-9)} {host.MAX_STEP}"] + end_values(saved, stop)
    return "\n".join(lines + host.deck_end(options, saved, control))


def sleep_deck(header, netlist, folder, inverse, state, options):
    """The settled sleep state holding what the write run left, 500 ns with the clock stopped."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    flops = host.sequencer_flops()

    lines = ["checkerboard in the settled sleep state", *host.project_includes(header, netlist, folder), "",
             "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "{vdd}")])
    lines += ["", "* CLOCK STOPPED LOW, HOST IDLE", *host.source("clk", [(0.0, "0")]), *host.host_sources([])]
    lines += [""] + host.macro() + [""]

    # the sleep state holds what the write run left in every cell and register
    lines += settled_sleep(state, vdd)

    # Nothing moves in the settled state, so 50 ns steps cover the window, as in the sleep bench.
    saved = ["v(vdd)", "v(ready)", "v(iso)", "v(sleep)"] + handed_over(flops)
    control = [f"tran 10n {ns(SLEEP_NS * 1e-9)} 0 50n",
               "meas tran vdda_start find v(xmem.vdda) at=10n",
               f"meas tran vdda_end find v(xmem.vdda) at={ns(SLEEP_NS * 1e-9)}",
               "let drift_mv = abs(vdda_end - vdda_start)*1000",
               'echo "vdda_sleep_v = $&vdda_end"', 'echo "vdda_drift_mv = $&drift_mv"']
    control += end_values(saved, SLEEP_NS * 1e-9)
    return "\n".join(lines + host.deck_end(options, saved, control))


def settled_sleep(state, vdd):
    """The settled sleep state holding the cells and sequencer registers as `state` has them."""
    def stores_one(word, bit):
        return state[f"v({host.cell_node(word, bit)})"] > state[f"v({host.cell_node(word, bit, 'qb')})"]

    flop_levels = {flop: state[f"v(xseq.{flop}.net5)"] for flop in host.sequencer_flops()}
    return [*host.sleep_state(stores_one, vdd, flop_levels),
            *host.nodesets(host.SLEEP_NODESET, host.SEQUENCER_SLEEP_NODESET)]


def wake_deck(header, netlist, folder, inverse, state, options):
    """From the state the sleep run ended in: release, wake and the sequencer's count to READY."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    handoff = RELEASE_EDGE + 4 * host.PERIOD - 2e-9
    flops = host.sequencer_flops()

    lines = ["checkerboard from the end of the sleep run through wake",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "{vdd}"), (RELEASE_EDGE + 1e-9, "0")])
    lines += [""] + host.clock(RELEASE_EDGE) + [""]
    lines += host.host_sources([(0, 0, 0, 0)] * 4, RELEASE_EDGE) + [""]
    lines += host.macro() + [""]

    # The settled sleep state again, holding what the sleep run left in every cell and
    # register. Held at every handed-over level by .ic, the operating point went through gmin,
    # true gmin and source stepping at ss_cold (2,012 iterations); the sleep run shows that the
    # settled state does not move.
    lines += settled_sleep(state, vdd)

    saved = ["v(vdd)", "v(ready)", "v(iso)", "v(sleep)"] + handed_over(flops)
    control = [f"tran 100p {ns(handoff)} 0 {host.WAKE_MAX_STEP}"] + end_values(saved, handoff)
    return "\n".join(lines + host.deck_end(options, saved, control))


def read_deck(header, netlist, folder, inverse, state, words, first, options):
    """Reads `words` in turn from the state that the run before left, the first edge at `first`.

    The 16 reads are two runs of eight, so that a run that ngspice stops on its time step costs
    at most half the reads again. The second starts from the first's end, 0.5 ns before the
    edge of its first read, with the host's inputs for that read already set and the control
    block's registers as the first run left them.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = [(1, 0, word, 0) for word in words]
    stop = host.edge_time(len(words) - 1, first) + host.PERIOD - 0.5e-9
    flops = host.sequencer_flops()

    lines = [f"checkerboard read of words {words[0]} to {words[-1]}, from the state the run before ended in",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "0")])
    lines += [""] + host.clock(first) + [""] + host.host_sources(cycles, first) + [""] + host.macro() + [""]

    # every cell, output latch and register as the run before left it, at its own voltage
    lines += ["* STATE AT THE END OF THE RUN BEFORE"]
    lines += [f".ic {vector}={state[vector]:.6g}" for vector in handed_over([]) if "xseq" not in vector]
    lines += host.flop_state(vdd, {flop: state[f"v(xseq.{flop}.net5)"] for flop in flops})
    registers = {flop: state[f"v(xmem.xcontrol.{flop}.net5)"] for flop in CONTROL_REGISTERS
                 if f"v(xmem.xcontrol.{flop}.net5)" in state}
    lines += host.flop_state(vdd, registers, "xmem.xcontrol")
    lines += host.nodesets(host.AWAKE_NODESET, host.SEQUENCER_AWAKE_NODESET)

    handed = handed_over(flops) + [f"v(xmem.xcontrol.{flop}.net5)" for flop in CONTROL_REGISTERS]
    saved = ["v(vdd)"] + [f"v(q{i})" for i in range(16)] + handed
    control = [f"tran 100p {ns(stop)} 0 {host.MAX_STEP}",
               "meas tran supply find v(vdd) at=1n", "let half = supply/2", "let wrong = 0"]
    for index, word in enumerate(words):
        sample = host.edge_time(index, first) + host.PERIOD - 1e-9
        expected = host.checkerboard(word, inverse)
        for bit in range(16):
            control.append(f"meas tran level find v(q{bit}) at={ns(sample)}")
            check = "(level lt half)" if (expected >> bit) & 1 else "(level gt half)"
            control.append(f"let wrong = wrong + {check}")
    control.append('echo "wrong_bits = $&wrong"')
    control += end_values(handed, stop)
    return "\n".join(lines + host.deck_end(options, saved, control))


def handed_over(flops):
    """Nodes whose levels carry the awake macro from the wake run into the read run."""
    nodes = ["xmem.vddp", "xmem.vdda", "xmem.xpower.gate", "xmem.xpower.sleep_b", "xmem.xpower.iso_b",
             "xmem.iso_ao"]
    nodes += [host.sense_node(bit, side) for bit in range(16) for side in ("hold", "hold_b")]
    nodes += [host.cell_node(word, bit, side) for word in range(16) for bit in range(16) for side in ("q", "qb")]
    return [f"v({node})" for node in nodes] + [f"v(xseq.{flop}.net5)" for flop in flops]


def end_values(vectors, stop):
    lines = []
    for vector in vectors:
        lines.append(f"meas tran end_value find {vector} at={ns(stop)}")
        lines.append(f'echo "{vector} = $&end_value"')
    return lines


def read_state(log):
    state = {}
    for line in log.splitlines():
        match = re.match(r"^(v\(\S+\)) = (\S+)$", line.strip())
        if match:
            state[match.group(1)] = float(match.group(2))
    return state


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inverse", action="store_true")
    args = parser.parse_args()

    folder, header, netlist, vdd = host.environment()

    def work():
        host.kit_cells(folder, netlist)
        awake_flops = host.sequencer_sleep_state(folder, header, netlist, asleep=False)
        log, attempts = host.ngspice_settled(
            folder, "write", lambda options: write_deck(header, netlist, folder, args.inverse, awake_flops, options))
        state = read_state(log)
        if state.get("v(sleep)", 0) < vdd / 2 or state.get("v(iso)", 0) < vdd / 2:
            raise BenchError("write run: the sequencer did not reach sleep")
        stored = 0
        for word in range(16):
            for bit in range(16):
                one = state[f"v({host.cell_node(word, bit)})"] > state[f"v({host.cell_node(word, bit, 'qb')})"]
                stored += one != bool((host.checkerboard(word, args.inverse) >> bit) & 1)
        log, more = host.ngspice_settled(
            folder, "sleep", lambda options: sleep_deck(header, netlist, folder, args.inverse, state, options),
            host.WAKE_ATTEMPTS)
        attempts += more
        drift = host.printed(log, "vdda_drift_mv")
        vdda_sleep = host.printed(log, "vdda_sleep_v")
        if drift > FLAT_MV:
            raise BenchError(f"VDDA moved {drift:.1f} mV over the sleep window, so the start was not settled")
        asleep = read_state(log)
        if asleep.get("v(sleep)", 0) < vdd / 2 or asleep.get("v(iso)", 0) < vdd / 2:
            raise BenchError("sleep run: SLEEP or ISO fell before the release")
        log, more = host.ngspice_settled(
            folder, "wake", lambda options: wake_deck(header, netlist, folder, args.inverse, asleep, options),
            host.WAKE_ATTEMPTS)
        attempts += more
        awake = read_state(log)
        if awake.get("v(ready)", 0) < vdd / 2 or awake.get("v(iso)", vdd) > vdd / 2:
            raise BenchError("wake run: READY was not high, or ISO not low, before the first read")
        wrong = 0
        for run, words, first in (("read", range(8), host.FIRST_EDGE), ("read_second", range(8, 16), 0.5e-9)):
            log, more = host.ngspice_settled(folder, run, lambda options: read_deck(
                header, netlist, folder, args.inverse, awake, list(words), first, options))
            attempts += more
            wrong += host.printed(log, "wrong_bits")
            awake = read_state(log)
        return {"errors": f"{wrong:.0f}", "write_wrong_bits": str(stored),
                "vdda_sleep_v": vdda_sleep, "vdda_drift_mv": f"{drift:.2f}", "solver_attempts": str(attempts)}

    return host.run_bench("checkerboard", work)


if __name__ == "__main__":
    sys.exit(main())
