"""Macro current from VDD in the settled sleep state, holding a checkerboard.

Run from the project root by signoff as a command bench.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import host  # noqa: E402
from host import BenchError, ns  # noqa: E402

START, END = 100e-9, 300e-9     # averaging window, after the start-up of the transient
STOP = END + 2e-9
FLAT_MV = 10


def deck(header, netlist, folder, vdd):
    lines = ["sleep current of the macro holding a checkerboard", *host.sleeping_macro(header, netlist, folder)]
    lines += host.sleep_state(stores_one, vdd)
    control = [f"tran 10n {ns(STOP)} 0 50n",
               f"meas tran current avg i(vdd) from={ns(START)} to={ns(END)}",
               "let i_sleep_na = -current*1e9", 'echo "i_sleep_na = $&i_sleep_na"',
               f"meas tran vddp_sleep find v(xmem.vddp) at={ns(END)}", 'echo "vddp_sleep_v = $&vddp_sleep"']
    control = host.settle_check(control, START, END)

    # The operating point starts from the sleep nodesets (host.sleeping_macro). The state is
    # static, so 50 ns steps cover the window.
    lines += ["", ".options method=gear klu", ".save v(xmem.vdda) v(xmem.vddp) i(vdd)", ".control",
              *control, ".endc", ".end", ""]
    return "\n".join(lines)


def stores_one(word, bit):
    return (host.checkerboard(word) >> bit) & 1


def main():
    folder, header, netlist, vdd = host.environment()

    def work():
        host.kit_cells(folder, netlist)
        log = host.ngspice(folder, "sleep", deck(header, netlist, folder, vdd))
        drift = host.printed(log, "vdda_drift_mv")
        if drift > FLAT_MV:
            raise BenchError(f"VDDA moved {drift:.1f} mV while averaging, so the start was not settled")
        return {"i_sleep_na": f"{host.printed(log, 'i_sleep_na'):.3f}",
                "vdda_sleep_v": host.printed(log, "vdda_sleep_v"),
                "vddp_sleep_v": host.printed(log, "vddp_sleep_v"),
                "vdda_drift_mv": f"{drift:.2f}"}

    return host.run_bench("sleep", work)


if __name__ == "__main__":
    sys.exit(main())
