"""Wake-up from the settled sleep state: sleep release to the first correct read.

Run from the project root by signoff as a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402
from host import BenchError, ns  # noqa: E402

RELEASE_EDGE = 50e-9            # the clock restarts here; sleep_req falls just after it
FLAT_MV = 10
WORD = 0
# The run takes host.WAKE_ATTEMPTS and host.WAKE_MAX_STEP, and starts from the sleep nodesets.


def deck(header, netlist, folder, vdd, flops, options):
    release = RELEASE_EDGE + 1e-9
    first_read = RELEASE_EDGE + 4 * host.PERIOD
    stop = first_read + host.PERIOD - 0.5e-9
    expected = host.checkerboard(WORD)

    lines = ["wake-up from the settled sleep state to the first correct read",
             *host.project_includes(header, netlist, folder), "", "* SUPPLY", "vdd vdd 0 {vdd}", "",
             *host.sequencer(), *host.source("rst_n", [(0.0, "{vdd}")]),
             *host.source("sleep_req", [(0.0, "{vdd}"), (release, "0")]), *host.clock(RELEASE_EDGE), "",
             *host.host_sources([(0, 0, 0, 0)] * 4 + [(1, 0, WORD, 0), (0, 0, 0, 0)], RELEASE_EDGE), "",
             *host.macro(), ""]
    lines += host.sleep_state(lambda word, bit: (host.checkerboard(word) >> bit) & 1, vdd, flops)
    lines += host.nodesets(host.SLEEP_NODESET, host.SEQUENCER_SLEEP_NODESET)

    control = [f"tran 100p {ns(stop)} 0 {host.WAKE_MAX_STEP}", "meas tran supply find v(vdd) at=1n", "let half = supply/2",
               f"meas tran t_release when v(sleep_req)=half fall=1 td={ns(RELEASE_EDGE)}",
               f"meas tran vddp_read find v(xmem.vddp) at={ns(first_read)}",
               f"meas tran vdda_read find v(xmem.vdda) at={ns(first_read)}",
               f"meas tran ready_read find v(ready) at={ns(first_read - 0.5e-9)}",
               "let vddp_short_pct = 100*(supply - vddp_read)/supply",
               "let vdda_short_pct = 100*(supply - vdda_read)/supply",
               f"meas tran q_iso_max max v(q0) from={ns(RELEASE_EDGE)} to={ns(first_read - 20e-9)}",
               "let after = time ge {0}".format(f"{first_read:.6e}"),
               "let last_bad = 0", "let wrong = 0"]
    for bit in range(16):
        target = "supply" if (expected >> bit) & 1 else "0"
        control += [f"let bad = abs(v(q{bit}) - {target}) ge half",
                    "let bad_time = vecmax(time * bad * after)",
                    host.max_into("last_bad", "bad_time"),
                    f"meas tran level find v(q{bit}) at={ns(stop)}",
                    f"let wrong = wrong + (abs(level - {target}) ge half)"]
    control += [f"let valid = (last_bad gt {first_read:.6e})*last_bad + (last_bad le {first_read:.6e})*{first_read:.6e}",
                "let wake_ns = (valid - t_release)*1e9 + 1000*(wrong gt 0) + 1000*(ready_read lt half)",
                'echo "wake_ns = $&wake_ns"', 'echo "vddp_short_pct = $&vddp_short_pct"',
                'echo "vdda_short_pct = $&vdda_short_pct"', 'echo "q_iso_max_v = $&q_iso_max"',
                'echo "wrong_bits = $&wrong"']
    control = host.settle_check(control, 10e-9, RELEASE_EDGE - 5e-9)
    saved = ["v(vdd)", "v(sleep_req)", "v(ready)", "v(xmem.vdda)", "v(xmem.vddp)"] + [f"v(q{i})" for i in range(16)]

    # waveforms for the datasheet
    waves = ["v(clk)", "v(sleep_req)", "v(sleep)", "v(iso)", "v(xmem.vddp)", "v(xmem.vdda)", "v(ready)", "v(q0)"]
    saved += [vector for vector in waves if vector not in saved]
    control += ["set wr_singlescale", "set wr_vecnames", "wrdata wake_waves.txt " + " ".join(waves)]
    return "\n".join(lines + host.deck_end(options, saved, control))


def main():
    folder, header, netlist, vdd = host.environment()

    def work():
        host.kit_cells(folder, netlist)
        flops = host.sequencer_sleep_state(folder, header, netlist)
        log, attempts = host.ngspice_settled(
            folder, "wake", lambda options: deck(header, netlist, folder, vdd, flops, options), host.WAKE_ATTEMPTS)
        drift = host.printed(log, "vdda_drift_mv")
        if drift > FLAT_MV:
            raise BenchError(f"VDDA moved {drift:.1f} mV before the release, so the start was not settled")
        figures = {name: host.printed(log, name)
                   for name in ("wake_ns", "vddp_short_pct", "vdda_short_pct", "q_iso_max_v", "wrong_bits",
                                "vdda_sleep_v")}
        return {**figures, "vdda_drift_mv": f"{drift:.2f}", "solver_attempts": str(attempts)}

    return host.run_bench("wake", work)


if __name__ == "__main__":
    sys.exit(main())
