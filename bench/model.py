"""Block simulations for the access and bit-failure model, the model itself, and the transistor read.

Run from the project root by signoff as a command bench.
"""

import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import awake  # noqa: E402
import host  # noqa: E402
from host import BenchError, ngspice, ns, printed  # noqa: E402
from snm_hold import retention_voltage  # noqa: E402
from buka import model, snm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = 16
MISMATCH_CELLS = 64
SEED = 1
HOLD_VDDA = (0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50, 0.60, 0.80, 1.00)
SPLITS_MV = (100, 400)
READ_FROM, READ_TO = 12, 3       # the read bench's timed read, every address bit changing


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in Path(header).read_text().splitlines():
        match = re.match(r"(\.lib\s+\S+\s+)(\w+)\s*$", line, re.I)
        if match and not match.group(2).endswith("_mismatch") and re.search(r"corner(MOS|RES|CAP)", line):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
        if not line.lower().startswith(".option seed"):
            lines.append(line)
    lines.append(f".option seed={SEED}")
    path = folder / "header_mismatch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def wiring_ff(netlist, net):
    """Wiring capacitance of one net in the extracted column, summed over its capacitors."""
    match = re.search(r"^\.subckt column\b.*?^\.ends", Path(netlist).read_text(), re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist holds no column")
    total = 0.0
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c") and net in (fields[1], fields[2]):
            total += float(fields[3])
    if total <= 0:
        raise BenchError(f"no extracted capacitance on {net}")
    return total * 1e15


# IDLE STATE
# The whole-macro nodesets of the idle macro, renamed for the blocks here. Without them the
# operating point of the sense deck went through gmin stepping, which took a third of its run.

def idle_nodesets(blocks, columns=()):
    pairs = re.findall(r"v\(xmem\.([^)]*)\)=(\S+)", host.AWAKE_NODESET.read_text())
    guesses = [f"v({name})={value}" for name, value in pairs if name.split(".")[0] in blocks]
    for column in columns:
        guesses += [f"v({column}.{name[len('xcol0.'):]})={value}" for name, value in pairs
                    if name.startswith("xcol0.xsense_") or name.startswith("xcol0.xwrite_")]
    return [".nodeset " + " ".join(guesses[start:start + 8]) for start in range(0, len(guesses), 8)]


# CONTROL AND DECODER PATH

def powered():
    """The power switch awake, so VDDP comes through the header and its decoupling."""
    return ["* SUPPLY", "vdd vdd 0 {vdd}", "vsleep sleep 0 0", "viso iso 0 0",
            "xpower vdd 0 sleep iso vddp vdda iso_ao power_switch",
            ".ic v(vddp)={vdd} v(vdda)={vdd} v(xpower.gate)=0 v(xpower.sleep_b)={vdd}",
            ".ic v(xpower.iso_b)={vdd} v(iso_ao)=0"]


def path_deck(includes, netlist):
    cycles = [(1, 0, READ_FROM, 0), (1, 0, READ_TO, 0), (0, 0, 0, 0)]
    edge = host.edge_time(1)
    stop = edge + 4e-9
    lines = ["clock to word line and SAE of a read, control and decoder with their loads", *includes, "",
             *powered(), *host.clock(), *host.host_sources(cycles), ""]
    pins = "clk ce we a0 a1 a2 a3 " + " ".join(f"d{i}" for i in range(16)) + " iso_ao "
    pins += "ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 " + " ".join(f"dq{i}" for i in range(16))
    lines += [f"xcontrol {pins} pre_n wlen wen sae vddp 0 control",
              "xdecoder ra0 ra1 ra2 ra3 rab0 rab1 rab2 rab3 wlen iso_ao "
              + " ".join(f"wl{i}" for i in range(16)) + " vddp 0 row_decoder", ""]

    # LOADS OF 16 COLUMNS
    # Gates as devices and wires as the extracted column's capacitance. The sense amplifiers
    # see a fixed split, so each resolves the same way on every run.
    lines += ["vsplit sense_bl 0 {vdd-0.2}", "vhigh sense_blb 0 {vdd}"]
    for word in (READ_FROM, READ_TO):
        lines += [f"xcell{word}_{bit} vddp vddp wl{word} vddp 0 bitcell" for bit in range(COLUMNS)]
        lines += [f".ic v(xcell{word}_{bit}.q)=0 v(xcell{word}_{bit}.qb)={{vdd}}" for bit in range(COLUMNS)]
    for bit in range(COLUMNS):
        lines += [f"xpre{bit} vddp vddp pre_n vddp precharge",
                  f"xwrite{bit} vddp vddp wen dq{bit} vddp 0 write_driver",
                  f"xsense{bit} sense_bl sense_blb sae iso_ao q{bit} vddp 0 sense_amp", f"cq{bit} q{bit} 0 20f",
                  f".ic v(xsense{bit}.hold)=0 v(xsense{bit}.hold_b)={{vdd}}"]
    lines += [f"cwire_wl{word} wl{word} 0 {COLUMNS * wiring_ff(netlist, f'wl{word}'):.3f}f" for word in range(16)]
    for net in ("pre_n", "wen", "sae"):
        lines.append(f"cwire_{net} {net} 0 {COLUMNS * wiring_ff(netlist, net):.3f}f")
    nets = {"xcontrol", "xdecoder", "xpower", "wlen", "wen", "sae", "pre_n", "iso_ao", "vddp", "vdda"}
    nets |= {f"{name}{index}" for name in ("ra", "rab") for index in range(4)}
    nets |= {f"dq{index}" for index in range(16)} | {f"wl{index}" for index in range(16)}
    lines += idle_nodesets(nets)

    control = [f"tran 20p {ns(stop)} 0 1n", "meas tran supply find v(vddp) at=1n", "let half = supply/2",
               f"meas tran t_clk when v(clk)=half rise=1 td={ns(edge - 1e-9)}",
               f"meas tran t_wl when v(wl{READ_TO})=half rise=1 td={ns(edge)}",
               f"meas tran t_wl_off when v(wl{READ_TO})=half fall=1 td={ns(edge)}",
               f"meas tran t_sae when v(sae)=half rise=1 td={ns(edge)}",
               f"meas tran t_sae_low when v(sae)=0.2*supply rise=1 td={ns(edge)}",
               f"meas tran t_sae_high when v(sae)=0.8*supply rise=1 td={ns(edge)}",
               "let clk_to_wl_ns = (t_wl - t_clk)*1e9", "let wl_to_sae_ns = (t_sae - t_wl)*1e9",
               "let wl_on_ns = (t_wl_off - t_wl)*1e9", "let sae_edge_ns = (t_sae_high - t_sae_low)*1e9",
               *(f'echo "{name} = $&{name}"' for name in ("clk_to_wl_ns", "wl_to_sae_ns", "wl_on_ns", "sae_edge_ns"))]
    saved = ["v(clk)", "v(vddp)", "v(sae)", f"v(wl{READ_TO})"]
    return "\n".join(lines + ["", ".options method=gear klu", ".save " + " ".join(saved),
                              ".control", *control, ".endc", ".end", ""])


# CELL READ CURRENT

def current_deck(header, netlist, cells):
    """Read current of each cell with its bitline held at the supply and the cell holding 0."""
    lines = ["read current of the bitcell", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'netlist' / 'bitcell.spice'}", "", "vdd vdd 0 {vdd}", "vsweep sweep 0 0", ""]
    for index in range(cells):
        lines += [f"vbl{index} vdd bl{index} 0", f"xcell{index} bl{index} vdd vdd vdd 0 bitcell",
                  f".nodeset v(xcell{index}.q)=0 v(xcell{index}.qb)={{vdd}}"]
    vectors = " ".join(f"i(vbl{index})" for index in range(cells))
    return "\n".join(lines + ["", ".dc vsweep 0 0 1", ".control", "run", "set wr_singlescale",
                              f"wrdata currents.txt {vectors}", ".endc", ".end", ""])


def read_currents(folder, header, netlist, name, cells):
    ngspice(folder, name, current_deck(header, netlist, cells))
    rows = [line.split() for line in (folder / "currents.txt").read_text().splitlines() if line.strip()]
    if len(rows) != 1 or len(rows[0]) != cells + 1:
        raise BenchError(f"{name}: the current table is not one row of {cells} cells")
    currents = [float(value) * 1e6 for value in rows[0][1:]]
    if min(currents) <= 0:
        raise BenchError(f"{name}: a cell carries no read current")
    return currents


# BITLINE CAPACITANCE AND SENSING

def column_lines(name, bl, blb, sae, iso, q, vddp="vdd", vdda="vdd", load_supply="vdd"):
    """One extracted column, idle but for SAE, with Q loaded as in the macro."""
    word_lines = " ".join(["wl_off"] * 16)
    return [f"x{name} {bl} {blb} {word_lines} pre_off wen_off {sae} {iso} dq_off {q} {vddp} {vdda} 0 column",
            f"c{name}_q {q} 0 20f", f"x{name}_load {q}_load {q} {load_supply} 0 sg13g2_inv_1"]


def bitline_deck(includes):
    """BL of one column, precharge off, discharged by a known current."""
    lines = ["bitline capacitance of the extracted column", *includes, "", "vdd vdd 0 {vdd}",
             "vpre pre_off 0 {vdd}", "vlow wl_off 0 0", "vwen wen_off 0 0", "vsae sae_off 0 0",
             "viso iso_off 0 0", "vdq dq_off 0 0", "ipull bl 0 pwl(0 0 0.1n 0 0.11n 10u)",
             *column_lines("col", "bl", "blb", "sae_off", "iso_off", "q"),
             ".ic v(bl)={vdd} v(blb)={vdd} v(xcol.xsense_hold)=0 v(xcol.xsense_hold_b)={vdd}",
             *(f".ic v(xcol.xcell{word}_q)=0 v(xcol.xcell{word}_qb)={{vdd}}" for word in range(16))]
    control = ["tran 10p 0.8n 0 10p", "meas tran v_start find v(bl) at=0.2n", "meas tran v_end find v(bl) at=0.7n",
               "let bitline_ff = 10e-6*0.5e-9/(v_start - v_end)*1e15", 'echo "bitline_ff = $&bitline_ff"']
    return "\n".join(lines + ["", ".options method=gear klu", ".save v(bl)", ".control", *control,
                              ".endc", ".end", ""])


def sense_deck(includes, sae_edge_ns):
    """Sixteen columns whose bitlines start split, read by one SAE edge on the switched supply.

    Each split and read value takes four columns, and the first of each four is timed. All 16
    latches fire together, as in a read, so VDDP sags as it does there. SAE comes from the
    control's own output buffer, fed with the edge that the path deck measured at SAE.
    """
    ramp = sae_edge_ns / 0.6
    lines = ["sense amplifier resolve and output delay on the extracted column", *includes, "",
             *powered(), "vload vdd_load 0 {vdd}", "vpre pre_off 0 {vdd}", "vlow wl_off 0 0",
             "vwen wen_off 0 0", "vdq dq_off 0 0",
             f"vsae sae_src 0 pwl(0 0 0.2n 0 {0.2 + ramp:.4f}n {{vdd}})", "rsae sae_src sae_in 1k",
             "xsae_drive sae sae_in vddp 0 sg13g2_buf_4"]
    control = ["tran 5p 2n 0 10p", "meas tran supply find v(vdd) at=0.1n", "let half = supply/2",
               "meas tran t_sae when v(sae)=half rise=1"]
    cases = [(split, polarity) for split in SPLITS_MV for polarity in ("one", "zero")]
    for index in range(COLUMNS):
        split, polarity = cases[index % len(cases)]
        name = f"col{index}"
        low, high, held = ("blb", "bl", 0) if polarity == "one" else ("bl", "blb", 1)
        nodes = {"bl": f"bl{index}", "blb": f"blb{index}"}
        lines += column_lines(name, nodes["bl"], nodes["blb"], "sae", "iso_ao", f"q{index}",
                              "vddp", "vdda", "vdd_load")
        # The output latch holds the other value, so Q must switch.
        lines += [f".ic v({nodes[low]})={{vdd-{split / 1000}}} v({nodes[high]})={{vdd}}",
                  f".ic v(x{name}.xsense_hold)={{vdd*{held}}} v(x{name}.xsense_hold_b)={{vdd*{1 - held}}}",
                  *(f".ic v(x{name}.xcell{word}_q)=0 v(x{name}.xcell{word}_qb)={{vdd}}" for word in range(16))]
        if index >= len(cases):
            continue

        # The losing sense node falls through half rail as the latch decides.
        case = f"{polarity}{split}"
        loser = "snb" if polarity == "one" else "sn"
        edge = "rise" if polarity == "one" else "fall"
        control += [f"meas tran t_latch_{case} when v(x{name}.xsense_{loser})=half fall=1",
                    f"meas tran t_q_{case} when v(q{index})=half {edge}=1",
                    f"let resolve_{case} = (t_latch_{case} - t_sae)*1e9",
                    f"let output_{case} = (t_q_{case} - t_latch_{case})*1e9",
                    f'echo "resolve_{case} = $&resolve_{case}"', f'echo "output_{case} = $&output_{case}"']
    lines += idle_nodesets({"xpower"}, [f"xcol{index}" for index in range(COLUMNS)])
    saved = ["v(sae)", "v(vdd)", "v(vddp)"] + [f"v(q{index})" for index in range(len(cases))]
    saved += [f"v(xcol{index}.xsense_{node})" for index in range(len(cases)) for node in ("sn", "snb")]
    return "\n".join(lines + ["", ".options method=gear klu", ".save " + " ".join(saved), ".control",
                              *control, ".endc", ".end", ""])


# STATIC NOISE MARGINS OVER MISMATCH

def butterfly_deck(header, netlist, cells, supply, read):
    """Rotated butterflies of many cells at once, each cell with its own mismatch draw."""
    reach = supply / 2 ** 0.5
    access = f"{supply:.6f}" if read else "0"
    lines = ["read SNM of the bitcell over mismatch" if read else "hold SNM of the bitcell over mismatch",
             f".include {header}", f".include {netlist}", "", f"vdda vdda 0 {supply:.6f}",
             f"vwl wl 0 {access}", f"vbl bl 0 {access}", "vu u 0 0"]
    vectors = []
    for index in range(cells):
        lines += [f"eright{index} q_right{index} qb_right{index} u 0 {{sqrt(2)}}",
                  f"xright{index} q_right{index} qb_right{index} bl wl vdda 0 bitcell_half",
                  f"eleft{index} qb_left{index} q_left{index} u 0 {{-sqrt(2)}}",
                  f"xleft{index} qb_left{index} q_left{index} bl wl vdda 0 bitcell_half"]
        vectors += [f"v(qb_right{index})", f"v(q_left{index})"]
    return "\n".join(lines + [".save v(u) " + " ".join(vectors), f".dc vu {-reach:.6f} {reach:.6f} 2m",
                              ".control", "run", "set wr_singlescale", "wrdata butterflies.txt " + " ".join(vectors),
                              ".endc", ".end", ""])


def margins(folder, header, netlist, name, cells, supply, read):
    """SNM of each cell in mV, from one sweep of all their butterflies."""
    import numpy as np

    ngspice(folder, name, butterfly_deck(header, netlist, cells, supply, read))
    table = np.loadtxt(folder / "butterflies.txt", ndmin=2)
    if table.shape[1] != 1 + 2 * cells:
        raise BenchError(f"{name}: the butterfly table has {table.shape[1]} columns")
    u = table[:, 0]
    values = []
    for index in range(cells):
        v1 = u + np.sqrt(2) * table[:, 1 + 2 * index]
        v2 = -u + np.sqrt(2) * table[:, 2 + 2 * index]
        try:
            values.append(1000 * snm.static_noise_margin(u, v1, v2))
        except snm.CurveError:
            values.append(None)    # the cell has lost a lobe
    return values


def mean_sigma(values):
    import statistics

    return statistics.fmean(values), statistics.stdev(values)


# MODEL PARAMETERS

def parameters(folder, header, netlist, includes, vdd):
    figures = {}
    log = ngspice(folder, "path", path_deck(includes, netlist))
    for name in ("clk_to_wl_ns", "wl_to_sae_ns", "wl_on_ns", "sae_edge_ns"):
        figures[name] = printed(log, name)

    mismatch = mismatch_header(header, folder)
    nominal = read_currents(folder, header, netlist, "current", 1)[0]
    spread = read_currents(folder, mismatch, netlist, "current_mismatch", MISMATCH_CELLS)
    figures["bitline_ff"] = printed(ngspice(folder, "bitline", bitline_deck(includes)), "bitline_ff")

    log = ngspice(folder, "sense", sense_deck(includes, figures["sae_edge_ns"]))
    sense = {polarity: [{"split_mv": split, "resolve_ns": printed(log, f"resolve_{polarity}{split}"),
                         "latch_to_q_ns": printed(log, f"output_{polarity}{split}")} for split in SPLITS_MV]
             for polarity in ("one", "zero")}

    read_snm = margins(folder, mismatch, netlist, "read_snm", MISMATCH_CELLS, vdd, True)
    if None in read_snm:
        raise BenchError(f"read_snm: {read_snm.count(None)} of {MISMATCH_CELLS} cells have lost a lobe")

    # A Gaussian is fitted only where every cell still holds. Below that the share of cells
    # that lost a lobe is kept for the record.
    hold, lost = [], []
    for vdda in HOLD_VDDA:
        values = margins(folder, mismatch, netlist, f"hold_snm_{int(vdda * 100)}", MISMATCH_CELLS, vdda, False)
        if None in values:
            lost.append({"vdda_v": vdda, "cells_lost": values.count(None), "cells": MISMATCH_CELLS})
            continue
        mean, sigma = mean_sigma(values)
        hold.append({"vdda_v": vdda, "mean_mv": mean, "sigma_mv": sigma})
    clamp = retention_voltage(folder, header, netlist)

    current_mean, current_sigma = mean_sigma(spread)
    snm_mean, snm_sigma = mean_sigma(read_snm)
    params = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd_v": vdd,
              "clk_to_wl_ns": figures["clk_to_wl_ns"], "wl_to_sae_ns": figures["wl_to_sae_ns"],
              "wl_on_ns": figures["wl_on_ns"], "sae_edge_ns": figures["sae_edge_ns"],
              "read_current_ua": nominal, "read_current_mean_ua": current_mean,
              "read_current_sigma_ua": current_sigma, "bitline_ff": figures["bitline_ff"],
              "read_snm_mean_mv": snm_mean, "read_snm_sigma_mv": snm_sigma, "clamp_vdda_v": clamp,
              "mismatch_cells": MISMATCH_CELLS, "seed": SEED, "sense": sense, "hold": hold,
              "hold_lost": lost}
    path = folder / "model_params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    return path


# TRANSISTOR READ

def transistor_access(folder, includes):
    build = awake.read_bench()
    log, attempts = host.ngspice_settled(folder, "read", lambda options: build(includes, options))
    if printed(log, "wrong_bits") != 0:
        raise BenchError("the transistor read returned a wrong bit")
    return printed(log, "access_ns"), attempts


def main():
    folder, header, netlist, vdd = host.environment()

    def work():
        host.kit_cells(folder, netlist)
        includes = host.project_includes(header, netlist, folder)
        cells = [f".include {ROOT / 'netlist' / 'bitcell.spice'}"]
        path = parameters(folder, header, netlist, includes + cells, vdd)
        try:
            params = model.load(path)
            terms = model.access(params)
            fail = model.failures(params)
        except model.ModelError as error:
            raise BenchError(str(error)) from None
        transistor, attempts = transistor_access(folder, includes)
        (folder / "model_report.txt").write_text(model.report(params, transistor) + "\n")
        figures = {"access_ns": terms["access_ns"], "transistor_access_ns": transistor,
                   "access_error_pct": model.error_pct(terms["access_ns"], transistor),
                   "clk_to_wl_ns": terms["clk_to_wl_ns"], "wl_to_sae_ns": terms["wl_to_sae_ns"],
                   "split_mv": terms["split_mv"], "resolve_ns": terms["resolve_ns"],
                   "latch_to_q_ns": terms["latch_to_q_ns"], "cell_fail_sigma": fail["cell_sigma"],
                   "array_fail_log10": fail["array_log10"]}
        (folder / "model_result.json").write_text(json.dumps(figures, indent=1) + "\n")
        return {**figures, "solver_attempts": str(attempts)}

    return host.run_bench("model", work)


if __name__ == "__main__":
    sys.exit(main())
