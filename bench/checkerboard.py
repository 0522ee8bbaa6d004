"""Checkerboard through write, sleep entry, 500 ns of settled sleep, wake and read.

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
SLEEP_NS = 500
FLAT_MV = 10               # VDDA drift allowed over the sleep window
MAX_STEP = "1n"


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
    saved = ["v(xmem.vdda)", "v(xmem.vddp)", "v(sleep)", "v(iso)", "v(ready)"]
    saved += [f"v({host.cell_node(w, b)})" for w, b in cells]
    saved += [f"v({host.cell_node(w, b, 'qb')})" for w, b in cells]
    saved += [f"v(xseq.{flop}.net5)" for flop in flops]
    control = [f"tran 100p {ns(stop)} {ns(stop - 1e-9)} {MAX_STEP}"] + end_values(saved, stop)
    return "\n".join(lines + host.deck_end(options, saved, control))


def wake_deck(header, netlist, folder, inverse, state, options):
    vdd = float(os.environ["SIGNOFF_VDD"])
    release_edge = SLEEP_NS * 1e-9
    handoff = release_edge + 4 * host.PERIOD - 2e-9
    flops = host.sequencer_flops()

    lines = ["checkerboard from the settled sleep state through wake",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "{vdd}"), (release_edge + 1e-9, "0")])
    lines += [""] + host.clock(release_edge) + [""]
    lines += host.host_sources([(0, 0, 0, 0)] * 4, release_edge) + [""]
    lines += host.macro() + [""]

    # the sleep state holds what the write run left in every cell and register
    def stores_one(word, bit):
        return state[f"v({host.cell_node(word, bit)})"] > state[f"v({host.cell_node(word, bit, 'qb')})"]

    flop_levels = {flop: state[f"v(xseq.{flop}.net5)"] for flop in flops}
    lines += host.sleep_state(stores_one, vdd, flop_levels)

    saved = ["v(vdd)", "v(xmem.vdda)", "v(ready)", "v(iso)", "v(sleep)"] + handed_over(flops)
    control = [f"tran 100p {ns(handoff)} 0 {host.WAKE_MAX_STEP}",
               "meas tran vdda_start find v(xmem.vdda) at=10n",
               f"meas tran vdda_end find v(xmem.vdda) at={ns(release_edge - 10e-9)}",
               "let drift_mv = abs(vdda_end - vdda_start)*1000",
               'echo "vdda_sleep_v = $&vdda_end"', 'echo "vdda_drift_mv = $&drift_mv"']
    control += end_values(saved, handoff)
    return "\n".join(lines + host.deck_end(options, saved, control))


def read_deck(header, netlist, folder, inverse, state, options):
    vdd = float(os.environ["SIGNOFF_VDD"])
    cycles = [(1, 0, word, 0) for word in range(16)]
    stop = host.edge_time(15) + host.PERIOD - 0.5e-9
    flops = host.sequencer_flops()

    lines = ["checkerboard read after the wake, from the state the wake run ended in",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "0")])
    lines += [""] + host.clock() + [""] + host.host_sources(cycles) + [""] + host.macro() + [""]

    # every cell, output latch and register as the wake run left it, at its own voltage
    lines += ["* STATE AT THE END OF THE WAKE RUN"]
    lines += [f".ic {vector}={state[vector]:.6g}" for vector in handed_over([]) if "xseq" not in vector]
    lines += host.flop_state(vdd, {flop: state[f"v(xseq.{flop}.net5)"] for flop in flops})

    saved = ["v(vdd)"] + [f"v(q{i})" for i in range(16)]
    control = [f"tran 100p {ns(stop)} 0 {MAX_STEP}",
               "meas tran supply find v(vdd) at=1n", "let half = supply/2", "let wrong = 0"]
    for word in range(16):
        sample = host.edge_time(word) + host.PERIOD - 1e-9
        expected = host.checkerboard(word, inverse)
        for bit in range(16):
            control.append(f"meas tran level find v(q{bit}) at={ns(sample)}")
            check = "(level lt half)" if (expected >> bit) & 1 else "(level gt half)"
            control.append(f"let wrong = wrong + {check}")
    control.append('echo "wrong_bits = $&wrong"')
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
            folder, "wake", lambda options: wake_deck(header, netlist, folder, args.inverse, state, options),
            host.WAKE_ATTEMPTS)
        attempts += more
        drift = host.printed(log, "vdda_drift_mv")
        vdda_sleep = host.printed(log, "vdda_sleep_v")
        if drift > FLAT_MV:
            raise BenchError(f"VDDA moved {drift:.1f} mV over the sleep window, so the start was not settled")
        awake = read_state(log)
        if awake.get("v(ready)", 0) < vdd / 2 or awake.get("v(iso)", vdd) > vdd / 2:
            raise BenchError("wake run: READY was not high, or ISO not low, before the first read")
        log, more = host.ngspice_settled(
            folder, "read", lambda options: read_deck(header, netlist, folder, args.inverse, awake, options))
        attempts += more
        return {"errors": f"{host.printed(log, 'wrong_bits'):.0f}", "write_wrong_bits": str(stored),
                "vdda_sleep_v": vdda_sleep, "vdda_drift_mv": f"{drift:.2f}", "solver_attempts": str(attempts)}

    return host.run_bench("checkerboard", work)


if __name__ == "__main__":
    sys.exit(main())
