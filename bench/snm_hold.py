import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from host import BenchError, ngspice, printed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORDS = 16
BITS = 16


def stores_one(word, bit):
    return (word + bit) % 2 == 0


def sleep_deck(header, netlist):
    cells = [(word, bit) for word in range(WORDS) for bit in range(BITS)]

    lines = [
        "Array on the retention clamp in sleep, checkerboard",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist' / 'bitcell.spice'}",
        "",
        "* SUPPLY AND SLEEP CONTROLS",
        "vdd vdd 0 {vdd}",
        "vsleep sleep_drive 0 {vdd}",
        "rsleep sleep_drive sleep 100",
        "viso iso_drive 0 {vdd}",
        "riso iso_drive iso 100",
        "xswitch vdd 0 sleep iso vddp vdda iso_ao power_switch",
        "",
        "* WORD LINES AND BITLINES LOW",
        "vwl wl_drive 0 0",
        "rwl wl_drive wl 100",
        "vbl bl_drive 0 0",
        "rbl bl_drive bl 100",
        "vblb blb_drive 0 0",
        "rblb blb_drive blb 100",
        "",
        "* ARRAY",
    ]
    lines += [f"xcell_{word}_{bit} bl blb wl vdda 0 bitcell" for word, bit in cells]

    # A plain op ignores .ic, so the cells came up in whatever state the solver found, often
    # metastable once VDDA is low. The operating point of a transient holds the low node of
    # every cell at 0 V by .ic and leaves VDDA and every high node free.
    lines.append("")
    for word, bit in cells:
        low = "qb" if stores_one(word, bit) else "q"
        lines.append(f".ic v(xcell_{word}_{bit}.{low})=0")

    # A guess for VDDA halves the iterations of the operating point. The low nodes stay held
    # if the solver drops it.
    lines += ["", ".nodeset v(vdda)={vdd-0.45}", ".options klu"]

    # Only the cell nodes are saved, and they are written out in one table. A let and an echo
    # for each node of the whole saved plot took longer than the operating point.
    nodes = " ".join(f"v(xcell_{word}_{bit}.{side})" for word, bit in cells for side in ("q", "qb"))
    lines += [f".save v(vdda) {nodes}", ".control", "tran 1n 2n 0 1n",
              "let vdda_start = v(vdda)[0]", 'echo "vdda_start = $&vdda_start"',
              "set wr_singlescale", "set wr_vecnames", f"wrdata cells.txt {nodes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_levels(path):
    """Last row of the cell table, by node name."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError:
        raise BenchError("sleep: the cell table was not written") from None
    if len(rows) < 2 or len(rows[0]) != len(rows[-1]):
        raise BenchError("sleep: the cell table is incomplete")
    try:
        return dict(zip(rows[0], map(float, rows[-1])))
    except ValueError:
        raise BenchError("sleep: the cell table holds a value that is not a number") from None


def butterfly_deck(header, netlist, vdda):
    reach = vdda / 2 ** 0.5
    return f"""Hold SNM of the bitcell at the retention voltage
.include {header}
.include {netlist}

* RETENTION SUPPLY AND HOLD ACCESS
vdda vdda 0 {vdda:.6f}
vwl wl_drive 0 0
rwl wl_drive wl 100
vbl bl_drive 0 0
rbl bl_drive bl 100
vblb blb_drive 0 0
rblb blb_drive blb 100

* ROTATED FIXTURE
vu u 0 0
eright q_right qb_right u 0 {{sqrt(2)}}
xright q_right qb_right blb wl vdda 0 bitcell_half
eleft qb_left q_left u 0 {{-sqrt(2)}}
xleft qb_left q_left bl wl vdda 0 bitcell_half

.save v(u) v(qb_right) v(q_left)
.dc vu {-reach:.6f} {reach:.6f} 1m

.control
run
let v1 = v(u) + sqrt(2)*v(qb_right)
let v2 = -v(u) + sqrt(2)*v(q_left)
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt v1 v2
.endc
.end
"""


def retention_voltage(folder, header, netlist):
    log = ngspice(folder, "sleep", sleep_deck(header, netlist))
    vdda = printed(log, "vdda_start")

    levels = cell_levels(folder / "cells.txt")
    lost = []
    for word in range(WORDS):
        for bit in range(BITS):
            try:
                q = levels[f"v(xcell_{word}_{bit}.q)"]
                qb = levels[f"v(xcell_{word}_{bit}.qb)"]
            except KeyError:
                raise BenchError(f"sleep: cell at word {word} bit {bit} missing from the cell table") from None
            held = q - qb if stores_one(word, bit) else qb - q
            if held < vdda / 2:
                lost.append((word, bit))
    if lost:
        word, bit = lost[0]
        raise BenchError(f"sleep: {len(lost)} cells lost their data, the first at word {word} bit {bit}")
    return vdda


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    try:
        vdda = retention_voltage(folder, header, netlist)
        ngspice(folder, "butterfly", butterfly_deck(header, netlist, vdda))
    except BenchError as error:
        print(f"snm_hold: {error}", file=sys.stderr)
        return 1

    snm = subprocess.run([sys.executable, "-m", "buka.snm", str(folder / "butterfly.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(snm.stderr)
    if snm.returncode != 0:
        return 1
    print(snm.stdout, end="")
    print(f"vdda_v = {vdda:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
