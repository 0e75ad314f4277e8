#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile

RESULTS = "build/flow/results/ihp-sg13g2/sar_ctrl/base"
CELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
PORTS = (["clk", "rst_n", "start", "cmp", "sample", "cmp_clk", "cmp_en"]
         + [f"dacp_{bit}" for bit in range(9, -1, -1)]
         + [f"dacn_{bit}" for bit in range(9, -1, -1)]
         + [f"dout_{bit}" for bit in range(9, -1, -1)]
         + ["valid", "VDD", "VSS"])
SUPPLIES = {"VDD", "VSS"}
CAP_SCALE = {"FF": 1.0, "PF": 1e3, "NF": 1e6}  # to fF


class NetlistError(Exception):
    pass


def spice_name(name):
    name = name.replace("\\", "")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# KIT CELLS
def read_cell_library(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            cells[current]["devices"] += 1
    return cells


# CDL FROM OPENROAD
def read_cdl(text, cells):
    ports = None
    instances = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = words[2:]
        elif keyword == ".ends":
            break
        elif keyword.startswith("x"):
            master = words[-1]
            if master not in cells:
                raise NetlistError(f"{words[0]}: cell {master} is not in the kit's netlist")
            if len(words) - 2 != len(cells[master]["ports"]):
                raise NetlistError(f"{words[0]}: {len(words) - 2} nets for the "
                                   f"{len(cells[master]['ports'])} ports of {master}")
            instances.append((words[0][1:], words[1:-1], master))
        else:
            raise NetlistError(f"unexpected line in the CDL: {line[:60]}")
    if ports is None:
        raise NetlistError("no .SUBCKT line in the CDL")
    return ports, instances


# SPEF
def read_spef_caps(text):
    names = {}
    caps = {}
    scale = None
    in_map = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in CAP_SCALE:
                raise NetlistError(f"unknown capacitance unit: {line}")
            scale = float(words[1]) * CAP_SCALE[words[2].upper()]
        elif words[0] == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            names[words[0]] = words[1]
        elif words[0] == "*D_NET":
            in_map = False
            if scale is None:
                raise NetlistError("*D_NET before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"garbled *D_NET line: {line}")
            net = names.get(words[1], words[1])
            try:
                caps[net] = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"garbled *D_NET line: {line}") from None
        elif in_map and words[0].startswith("*") and words[0] != "*NAME_MAP":
            in_map = False
    if not caps:
        raise NetlistError("no *D_NET in the SPEF")
    return caps


def build_netlist(cdl_text, spef_text, cell_text, source):
    cells = read_cell_library(cell_text)
    cdl_ports, instances = read_cdl(cdl_text, cells)
    caps = read_spef_caps(spef_text)

    renamed = {}
    original = {}
    for net in set(cdl_ports) | {net for _, nets, _ in instances for net in nets} | set(caps):
        new = spice_name(net)
        if original.setdefault(new, net) != net:
            raise NetlistError(f"nets {original[new]} and {net} both become {new}")
        renamed[net] = new

    port_names = [renamed[port] for port in cdl_ports]
    if sorted(port_names) != sorted(PORTS):
        missing = set(PORTS) - set(port_names)
        extra = set(port_names) - set(PORTS)
        raise NetlistError(f"ports differ from sar_ctrl: missing {sorted(missing)}, extra {sorted(extra)}")

    antennas = [name for name, _, master in instances if master == "sg13g2_antennanp"]
    if antennas:
        raise NetlistError(f"{len(antennas)} antenna diodes in the routed design, "
                           "which stall ngspice transients")

    kept = [item for item in instances if cells[item[2]]["devices"] > 0]
    pin_count = {}
    for _, nets, _ in kept:
        for net in nets:
            pin_count[renamed[net]] = pin_count.get(renamed[net], 0) + 1
    signal_nets = set(pin_count) - SUPPLIES
    wire_caps = {renamed[net]: cap for net, cap in caps.items() if renamed[net] in signal_nets}

    # A dummy clock load leaves its output on a net of its own, with no wire
    unannotated = sorted(net for net in signal_nets - set(wire_caps) - set(PORTS)
                         if pin_count[net] > 1)
    if unannotated:
        raise NetlistError(f"nets without parasitics in the SPEF: {', '.join(unannotated[:5])}")

    cell_names = [spice_name(name) for name, _, _ in kept]
    instance_names = cell_names + [f"W_{net}" for net in wire_caps]
    if len(set(instance_names)) != len(instance_names):
        raise NetlistError("two instances get the same name")

    out = [f"* Generated by flow/cells_netlist.py from {source}.",
           "* Do not edit by hand. Regenerate it with 'python3 flow/cells_netlist.py' after 'make flow'.",
           "* Kit cells with the ports of sg13g2_stdcell.spice, and on each net one lumped",
           "* cparasitic of its total routed capacitance, with couplings taken to ground.",
           ""]
    header = ".subckt sar_ctrl"
    for port in PORTS:
        if len(header) + len(port) + 1 > 80:
            out.append(header)
            header = "+"
        header += " " + port
    out.append(header)

    out += ["", "* CELLS"]
    for name, nets, master in sorted(kept, key=lambda item: spice_name(item[0])):
        out.append(f"X{spice_name(name)} {' '.join(renamed[net] for net in nets)} {master}")

    out += ["", "* ROUTED WIRE LOADS"]
    for net in sorted(wire_caps):
        out.append(f"XW_{net} {net} VSS cparasitic c={wire_caps[net]:.3f}f")

    out += ["", ".ends sar_ctrl", ""]
    return "\n".join(out)


def write_cdl(odb, masters, path):
    script = f"read_db {{{odb}}}\nwrite_cdl -masters {{{masters}}} {{{path}}}\n"
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(script)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", handle.name],
                                capture_output=True, text=True)
    finally:
        os.unlink(handle.name)
    if result.returncode != 0 or not os.path.isfile(path):
        sys.stderr.write(result.stdout + result.stderr)
        raise NetlistError("openroad write_cdl failed")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--results", default=RESULTS)
    parser.add_argument("--out", default="flow/sar_ctrl_cells.sp")
    args = parser.parse_args()

    odb = os.path.join(args.results, "6_final.odb")
    spef = os.path.join(args.results, "6_final.spef")
    masters = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), CELL_SPICE)
    for path in (odb, spef, masters):
        if not os.path.isfile(path):
            sys.exit(f"cells_netlist: missing {path}")

    try:
        with tempfile.TemporaryDirectory() as folder:
            cdl = os.path.join(folder, "sar_ctrl.cdl")
            write_cdl(os.path.abspath(odb), masters, cdl)
            with open(cdl) as handle:
                cdl_text = handle.read()
        with open(spef) as handle:
            spef_text = handle.read()
        with open(masters) as handle:
            cell_text = handle.read()
        # No folder in the header, so a run elsewhere types out the same file
        source = "6_final.odb and 6_final.spef of flow/run.sh"
        netlist = build_netlist(cdl_text, spef_text, cell_text, source)
    except NetlistError as error:
        sys.exit(f"cells_netlist: {error}")

    with open(args.out, "w") as handle:
        handle.write(netlist)


if __name__ == "__main__":
    main()
