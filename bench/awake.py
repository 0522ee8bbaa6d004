"""Whole-macro benches that start awake: read access, active current and address decoding.

Run from the project root by signoff as a command bench: python3 bench/awake.py read|active|address.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402
from host import ns  # noqa: E402

PATTERN = 0xA5C3
# The idle state before the first edge (host.AWAKE_NODESET) is the same in every bench here,
# since every host input starts low. Typed out by scripts/make_nodesets.py from a run of the
# read deck at tt.


def awake():
    # SLEEP and ISO are static here. Their long lines to the sequencer are taken as 100 fF, which
    # also keeps ngspice from stalling on these gate-only nodes with a 10 fF pin load.
    return ["* SUPPLY AND SLEEP CONTROLS", "vdd vdd 0 {vdd}",
            *host.source("sleep", [(0.0, "0")], wire="100f"), *host.source("iso", [(0.0, "0")], wire="100f")]


def first_writes(cycles):
    """Start contents: the complement of each word's first write, so that a lost write shows."""
    contents = {word: host.checkerboard(word) for word in range(16)}
    for ce, we, address, data in reversed(cycles):
        if ce and we:
            contents[address] = data ^ 0xFFFF
    return contents


def deck(title, cycles, saved, stop, control, contents=None, max_step=host.MAX_STEP):
    """A deck builder: the whole deck for one set of solver options."""
    contents = contents or first_writes(cycles)

    def build(includes, options):
        lines = [title, *includes, ""]
        lines += awake() + [""] + host.clock() + [""] + host.host_sources(cycles) + [""]
        lines += host.macro() + [""]
        lines += host.awake_state(lambda word, bit: (contents[word] >> bit) & 1) + [""]
        # Every register, clock gate and gate output gets a nodeset at its idle level, so the
        # first Newton solve converges and no register comes up undecided under mismatch.
        lines += [*host.nodesets(host.AWAKE_NODESET), ""]
        head = [f"tran 50p {ns(stop)} 0 {max_step}", "meas tran supply find v(vdd) at=1n", "let half = supply/2"]
        return "\n".join(lines + host.deck_end(options, saved, head + control))
    return build


def check_word(sample, expected):
    lines = []
    for bit in range(16):
        lines.append(f"meas tran level find v(q{bit}) at={ns(sample)}")
        check = "(level lt half)" if (expected >> bit) & 1 else "(level gt half)"
        lines.append(f"let wrong = wrong + {check}")
    return lines


def read_bench():
    # Words 3 and 12 start out holding the pattern and its inverse, so no write is needed, and
    # they are read alternately. The first read sets every output latch, and the next two
    # toggle every Q and are timed.
    words = {3: PATTERN, 12: PATTERN ^ 0xFFFF}
    reads = [12, 3, 12]
    cycles = [(1, 0, word, 0) for word in reads] + [(0, 0, 0, 0)]
    stop = host.edge_time(len(reads)) + 0.5e-9
    saved = ["v(clk)", "v(vdd)", "v(xmem.vddp)"] + [f"v(q{i})" for i in range(16)]
    for bit in range(16):
        saved += [f"v({host.sense_node(bit, name)})" for name in ("sn", "snb", "fire")]
    waves = ["v(clk)", f"v(xmem.wl{reads[1]})", "v(xmem.sae)", "v(xmem.bl0)", "v(xmem.blb0)", "v(q0)"]
    saved += [vector for vector in waves if vector not in saved]
    control = ["let access = 0", "let split = 1", "let wrong = 0", "let droop = 0"]
    for index, word in enumerate(reads):
        t_edge = host.edge_time(index)
        t_sample = t_edge + host.PERIOD - 1e-9
        expected = words[word]

        # droop of VDDP from just before the edge over the cycle
        control += [f"meas tran vddp_edge find v(xmem.vddp) at={ns(t_edge - 0.2e-9)}",
                    f"meas tran vddp_low min v(xmem.vddp) from={ns(t_edge)} to={ns(t_sample)}",
                    "let sag = vddp_edge - vddp_low", host.max_into("droop", "sag")]

        # split on the sense nodes once the tail conducts, signed so a wrong split is negative
        for bit in range(16):
            sign = "" if (expected >> bit) & 1 else "-"
            control += [f"meas tran t_tail when v({host.sense_node(bit, 'fire')})=0.3 rise=1 td={ns(t_edge)}",
                        f"meas tran sn_tail find v({host.sense_node(bit, 'sn')}) at=t_tail",
                        f"meas tran snb_tail find v({host.sense_node(bit, 'snb')}) at=t_tail",
                        f"let gap = {sign}(sn_tail - snb_tail)", host.min_into("split", "gap")]

        # the last crossing of half rail before the sample point, so a glitch cannot pass
        if index > 0:
            control.append(f"meas tran t_clk when v(clk)=half rise=1 td={ns(t_edge - 1e-9)}")
            for bit in range(16):
                control += [f"meas tran t_q when v(q{bit})=half cross=LAST from={ns(t_edge)} to={ns(t_sample)}",
                            "let delay = t_q - t_clk", host.max_into("access", "delay")]
        control += check_word(t_sample, expected)

    # a wrong word voids the access figure instead of reporting a fast wrong answer
    control += ["let access_ns = access*1e9 + 1000*(wrong gt 0)", "let split_mv = split*1000",
                "let vddp_droop_mv = droop*1000",
                'echo "access_ns = $&access_ns"', 'echo "split_mv = $&split_mv"',
                'echo "vddp_droop_mv = $&vddp_droop_mv"', 'echo "wrong_bits = $&wrong"']

    # waveforms of column 0 for the datasheet
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata read_waves.txt " + " ".join(waves)]

    contents = {word: words.get(word, host.checkerboard(word)) for word in range(16)}
    return deck("read access, clock to Q of every column for both data values",
                cycles, saved, stop, control, contents)


def active_bench():
    # alternate write and read, with data and address changing every access
    cycles = [(1, 1, 0, 0x0000), (1, 0, 0, 0)]
    for step in range(5):
        word = (5 * step + 3) % 16
        data = (PATTERN if step % 2 else PATTERN ^ 0xFFFF)
        cycles += [(1, 1, word, data), (1, 0, word, 0)]
    start, end = host.edge_time(2) - 1e-9, host.edge_time(12) - 1e-9
    stop = end + 1e-9
    saved = ["v(vdd)", "i(vdd)"]
    control = [f"meas tran current avg i(vdd) from={ns(start)} to={ns(end)}",
               "let i_avg_ua = -current*1e6", 'echo "i_avg_ua = $&i_avg_ua"']
    # The average current moves with the largest step: at tt a 500 ps step reads 151.2 uA and
    # a 1 ns step 147.8 uA (on its second set, reltol=3e-4), at ss_cold 121.1 against 119.7 uA,
    # since a 1 ns step undersamples the current's spikes. The bench keeps the 1 ns step that
    # its row has been judged at; the converged figure stands in signoff/pending.
    return deck("active supply current, alternating read and write at 50 MHz",
                cycles, saved, stop, control, max_step="1n")


def address_bench():
    # Word k ends up holding k in every nibble. Words 1, 2, 4 and 8 start with the complement
    # and are written first, so each address bit is written at both values; then every word
    # is read, in pairs of complementary addresses so that every address line and every Q
    # changes on each read.
    value = {word: 0x1111 * word for word in range(16)}
    written = [1, 2, 4, 8]
    reads = [word for pair in zip(range(8), range(15, 7, -1)) for word in pair]
    cycles = [(1, 1, word, value[word]) for word in written]
    cycles += [(1, 0, word, 0) for word in reads] + [(0, 0, 0, 0)]
    stop = host.edge_time(len(cycles) - 1) + 2e-9
    saved = ["v(vdd)"] + [f"v(q{i})" for i in range(16)]
    control = ["let wrong = 0"]
    for index, word in enumerate(reads):
        control += check_word(host.edge_time(len(written) + index) + host.PERIOD - 1e-9, value[word])
    control += ['echo "wrong_bits = $&wrong"']
    contents = {word: value[word] ^ (0xFFFF if word in written else 0) for word in range(16)}
    return deck("address decoding, word k holds k in every nibble", cycles, saved, stop, control, contents)


# figures as printed, and the names they are echoed under in the deck
BENCHES = {"read": (read_bench, {name: name for name in ("access_ns", "split_mv", "vddp_droop_mv", "wrong_bits")}),
           "active": (active_bench, {"i_avg_ua": "i_avg_ua"}),
           "address": (address_bench, {"errors": "wrong_bits"})}


def main():
    name = sys.argv[1]
    bench, figures = BENCHES[name]
    folder, header, netlist, vdd = host.environment()

    def work():
        host.kit_cells(folder, netlist)
        includes = host.project_includes(header, netlist, folder)
        build = bench()
        log, attempts = host.ngspice_settled(folder, name, lambda options: build(includes, options))
        values = {figure: host.printed(log, echoed) for figure, echoed in figures.items()}
        return {**values, "solver_attempts": str(attempts)}

    return host.run_bench(name, work, ".6g")


if __name__ == "__main__":
    sys.exit(main())
