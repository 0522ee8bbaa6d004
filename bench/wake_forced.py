"""Wake with the control block forced into its worst power-up state, up to the first access.

Run from the project root by signoff as a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402
from host import ns  # noqa: E402

WORD = 15
DATA = 0xFFFF               # every column writes the opposite of half the row's checkerboard
ISO_FALL = 21e-9            # just after the edge at 20 ns, as the sequencer releases ISO
FIRST_READ = 40e-9          # the window ends just before the first access after ISO
WINDOW_END = FIRST_READ - 0.5e-9


def forced_state(vdd):
    """The state that VDDP's ramp can leave: both clock gates open, CE = WE = 1, A = 15, D = FFFF.

    CLK is high, so every register shows its master's value on its slave. Every node of each
    latch loop is given, consistent with the stored level.
    """
    def register(name, one):
        high, low = (vdd, 0) if one else (0, vdd)
        nodes = {"net6": low, "net4": high, "net5": high, "net2": low, "net1": low}
        return ".ic " + " ".join(f"v(xmem.xcontrol.{name}.{net})={value}" for net, value in nodes.items())

    lines = ["* FORCED POWER-UP STATE"]
    for gate in ("xgate", "xgate_data"):
        lines.append(f".ic v(xmem.xcontrol.{gate}.int_gate)={vdd} v(xmem.xcontrol.{gate}.net1)=0")
    lines += [register("xce", True), register("xwe", True)]
    lines += [register(f"xa{bit}", (WORD >> bit) & 1) for bit in range(4)]
    lines += [register(f"xd{bit}", (DATA >> bit) & 1) for bit in range(16)]
    return lines


def clock():
    # high from the start, as VDDP ramps inside a high phase; rising edges at 20, 40 and 60 ns
    return [f"vclk clk_src 0 pulse({{vdd}} 0 10n {ns(host.EDGE)} {ns(host.EDGE)} {ns(10e-9 - host.EDGE)} "
            f"{ns(host.PERIOD)})", f"rclk clk_src clk {host.R_SOURCE}", f"cclk clk 0 {host.C_WIRE}"]


def deck(header, netlist, folder, vdd, options):
    stop = WINDOW_END + 0.1e-9
    cells = [(word, bit) for word in range(16) for bit in range(16)]
    # the host pins hold the forced write through the whole window
    pins = {"ce": 1, "we": 1}
    pins.update({f"a{bit}": (WORD >> bit) & 1 for bit in range(4)})
    pins.update({f"d{bit}": (DATA >> bit) & 1 for bit in range(16)})
    inputs = ["* HOST INPUTS"]
    for name, bit in pins.items():
        inputs += host.source(name, [(0.0, host.level(bit))])

    lines = ["wake with the control block forced into its worst power-up state",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY AND SLEEP CONTROLS",
             "vdd vdd 0 {vdd}", *host.source("sleep", [(0.0, "0")], wire="100f"),
             *host.source("iso", [(0.0, "{vdd}"), (ISO_FALL, "0")], wire="100f"), "",
             *clock(), "", *inputs, "", *host.macro(), ""]
    lines += host.sleep_state(lambda word, bit: (host.checkerboard(word) >> bit) & 1, vdd, guesses=False)
    lines += forced_state(vdd)

    wordlines = [f"v(xmem.wl{row})" for row in range(16)]
    saved = ["v(vdd)", "v(xmem.wen)", *wordlines]
    saved += [f"v({host.cell_node(w, b)})" for w, b in cells] + [f"v({host.cell_node(w, b, 'qb')})" for w, b in cells]
    control = [f"tran 50p {ns(stop)} 0 200p", "meas tran supply find v(vdd) at=1n", "let half = supply/2",
               "let wl_max = 0"]
    for vector in wordlines:
        control += [f"meas tran peak max {vector} from=0 to={ns(WINDOW_END)}", host.max_into("wl_max", "peak")]
    control += [f"meas tran wen_max max v(xmem.wen) from=0 to={ns(WINDOW_END)}", "let flipped = 0"]
    for word, bit in cells:
        one = (host.checkerboard(word) >> bit) & 1
        control += [f"meas tran node_q find v({host.cell_node(word, bit)}) at={ns(WINDOW_END)}",
                    f"meas tran node_qb find v({host.cell_node(word, bit, 'qb')}) at={ns(WINDOW_END)}",
                    f"let flipped = flipped + (node_q {'lt' if one else 'gt'} node_qb)"]
    control += ["let wl_max_mv = wl_max*1000", "let wen_max_mv = wen_max*1000",
                'echo "wl_max_mv = $&wl_max_mv"', 'echo "wen_max_mv = $&wen_max_mv"',
                'echo "flipped_cells = $&flipped"']
    return "\n".join(lines + host.deck_end(options, saved, control))


def main():
    folder, header, netlist, vdd = host.environment()

    def work():
        host.kit_cells(folder, netlist)
        log, attempts = host.ngspice_settled(
            folder, "wake_forced", lambda options: deck(header, netlist, folder, vdd, options))
        figures = {name: host.printed(log, name) for name in ("wl_max_mv", "wen_max_mv", "flipped_cells")}
        return {**figures, "solver_attempts": str(attempts)}

    return host.run_bench("wake_forced", work, ".4g")


if __name__ == "__main__":
    sys.exit(main())
