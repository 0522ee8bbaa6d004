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


def write_deck(header, netlist, folder, inverse):
    # reset wake, then 16 writes, then a sleep request sampled by E0 at edge 20
    cycles = [(0, 0, 0, 0)] * 4
    cycles += [(1, 1, word, host.checkerboard(word, inverse)) for word in range(16)]
    cycles += [(0, 0, 0, 0)] * 3
    request = host.edge_time(19) + 1e-9
    stop = host.edge_time(22) + 10e-9
    cells = [(word, bit) for word in range(16) for bit in range(16)]
    flops = host.sequencer_flops()

    lines = ["checkerboard write and sleep entry", *host.project_includes(header, netlist, folder), "",
             "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "0"), (5e-9, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "0"), (request, "{vdd}")])
    lines += [""] + host.clock() + [""] + host.host_sources(cycles) + [""] + host.macro() + [""]
    lines += host.awake_state(lambda word, bit: not (host.checkerboard(word, inverse) >> bit) & 1, iso=True)
    saved = ["v(xmem.vdda)", "v(xmem.vddp)", "v(sleep)", "v(iso)", "v(ready)"]
    saved += [f"v({host.cell_node(w, b)})" for w, b in cells]
    saved += [f"v({host.cell_node(w, b, 'qb')})" for w, b in cells]
    saved += [f"v(xseq.{flop}.net5)" for flop in flops]
    lines += [".options method=gear klu vntol=1e-7 itl1=1000", ".save " + " ".join(saved), ".control",
              f"tran 100p {ns(stop)} {ns(stop - 1e-9)} 500p"]
    for vector in saved:
        lines.append(f"meas tran end_value find {vector} at={ns(stop)}")
        lines.append(f'echo "{vector} = $&end_value"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sleep_deck(header, netlist, folder, inverse, state):
    vdd = float(os.environ["SIGNOFF_VDD"])
    release_edge = SLEEP_NS * 1e-9
    first_read = release_edge + 4 * host.PERIOD
    cycles = [(1, 0, word, 0) for word in range(16)] + [(0, 0, 0, 0)]
    stop = host.edge_time(16, first_read) + 2e-9
    flops = host.sequencer_flops()

    lines = ["checkerboard from the settled sleep state through wake and read",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY", "vdd vdd 0 {vdd}", ""]
    lines += host.sequencer()
    lines += host.source("rst_n", [(0.0, "{vdd}")])
    lines += host.source("sleep_req", [(0.0, "{vdd}"), (release_edge + 1e-9, "0")])
    lines += [""] + host.clock(release_edge) + [""]
    lines += host.host_sources([(0, 0, 0, 0)] * 4 + cycles, release_edge) + [""]
    lines += host.macro() + [""]

    # the sleep state holds what the write run left in every cell and register
    def stores_one(word, bit):
        return state[f"v({host.cell_node(word, bit)})"] > state[f"v({host.cell_node(word, bit, 'qb')})"]

    flop_levels = {flop: state[f"v(xseq.{flop}.net5)"] for flop in flops}
    lines += host.sleep_state(stores_one, vdd, flop_levels)

    saved = ["v(vdd)", "v(xmem.vdda)", "v(ready)", "v(iso)", "v(sleep)"] + [f"v(q{i})" for i in range(16)]
    # operating point straight to gmin stepping, as in the wake bench
    lines += ["", ".options method=gear klu noopiter reltol=1e-4", ".save " + " ".join(saved), ".control",
              f"tran 100p {ns(stop)} 0 200p",
              "meas tran supply find v(vdd) at=1n", "let half = supply/2",
              "meas tran vdda_start find v(xmem.vdda) at=10n",
              f"meas tran vdda_end find v(xmem.vdda) at={ns(release_edge - 10e-9)}",
              "let drift_mv = abs(vdda_end - vdda_start)*1000",
              'echo "vdda_sleep_v = $&vdda_end"', 'echo "vdda_drift_mv = $&drift_mv"',
              f"meas tran ready_at_read find v(ready) at={ns(first_read - 1e-9)}",
              'echo "ready_at_read = $&ready_at_read"',
              "let wrong = 0"]
    for word in range(16):
        sample = host.edge_time(word, first_read) + host.PERIOD - 1e-9
        expected = host.checkerboard(word, inverse)
        for bit in range(16):
            lines.append(f"meas tran level find v(q{bit}) at={ns(sample)}")
            check = "(level lt half)" if (expected >> bit) & 1 else "(level gt half)"
            lines.append(f"let wrong = wrong + {check}")
    lines += ['echo "wrong_bits = $&wrong"', ".endc", ".end", ""]
    return "\n".join(lines)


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
    try:
        host.kit_cells(folder, netlist)
        log = host.ngspice(folder, "write", write_deck(header, netlist, folder, args.inverse))
        state = read_state(log)
        if state.get("v(sleep)", 0) < vdd / 2 or state.get("v(iso)", 0) < vdd / 2:
            raise BenchError("write run: the sequencer did not reach sleep")
        stored = 0
        for word in range(16):
            for bit in range(16):
                one = state[f"v({host.cell_node(word, bit)})"] > state[f"v({host.cell_node(word, bit, 'qb')})"]
                stored += one != bool((host.checkerboard(word, args.inverse) >> bit) & 1)
        log = host.ngspice(folder, "sleep", sleep_deck(header, netlist, folder, args.inverse, state))
        drift = host.printed(log, "vdda_drift_mv")
        if drift > FLAT_MV:
            raise BenchError(f"VDDA moved {drift:.1f} mV over the sleep window, so the start was not settled")
        wrong = host.printed(log, "wrong_bits")
        if host.printed(log, "ready_at_read") < vdd / 2:
            wrong += 256
    except BenchError as error:
        print(f"checkerboard: {error}", file=sys.stderr)
        return 1

    print(f"errors = {wrong:.0f}")
    print(f"write_wrong_bits = {stored}")
    print(f"vdda_sleep_v = {host.printed(log, 'vdda_sleep_v'):.4f}")
    print(f"vdda_drift_mv = {drift:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
