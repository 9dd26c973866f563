#!/usr/bin/env python3
"""Recycling core circuit study"""

import argparse
import collections
import contextlib
import datetime
import io
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import predecoder_energy as pe  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STUDY = Path("build/study")
CONFIG = "signoff/aardec_crpd.toml"
SIGNOFF_RUNS = Path("build/signoff/aardec_crpd.sim.predecoder/spec/predecoder")
LANDED_COMMIT = "af85869"
CORNERS = ("tt", "ss", "ff")
WIRE_SCALE = 0.30
GATE_BASE = 0.796
WASTE_WINDOW = 2e-9
DONE = "predecoder waveforms written"
SUPPLIES = {"VDD", "VDDC", "VSS"}
PEER = "aardec_pd"
PEER_PORTS = ["G0", "G1", "L0", "L1", "L2", "L3", "VDD", "VSS"]
PEER_NETS = {"g0p", "g1p", "p0", "p1", "p2", "p3"}
PEER_INSTANCE = f"xpeer g0p g1p p0 p1 p2 p3 vpeer 0 {PEER}"
PEER_EXTRACTED = Path("build/extracted") / f"{PEER}.spice"

BUDGET = {"net": 1.2e-15, "xd": 1.5e-15, "route": 2.5e-15, "series": 0.15e-15, "line": 1.5e-15}

CANDIDATES = {
    "C0": {"form": "landed", "latch": "static", "decode": "nand"},
    "A": {"form": "xord", "latch": "static", "decode": "nand"},
    "B": {"form": "xord", "latch": "static", "decode": "nor"},
    "C": {"form": "xord", "latch": "dynamic", "decode": "nor"},
    "C1": {"form": "xord", "latch": "dynamic", "decode": "nor", "switch_pmos_l": 0.25},
    "E": {"form": "gn2", "latch": "dynamic", "decode": "nor", "switch_pmos_l": 0.25},
}
DESCRIPTIONS = {
    "C0": "the landed core, with a static latch, the NAND decode with DB, the SHB request and the interlock",
    "A": "S = not NOR(X, D), GN = NOR3(X, D, S), static latch, NAND decode",
    "B": "as A with the NOR decode (no DB)",
    "C": "as B with the dynamic latch",
    "C1": "as C with a 0.25 um switch-gate PMOS",
    "E": "GN = NOR(X, D), S = not GN (0.25 um PMOS), GP = NAND(X, D), dynamic latch, NOR decode",
}
SCALES = (1.5, 2.0)
SLIPS = {
    "E, GP = not D": ("E", "gp_on_decode"),
    "C1, GN without S": ("C1", "no_switch_wait"),
}
SLIP_DESCRIPTIONS = {
    "E, GP = not D": "both inputs of the PMOS pre-driver on D, so the new line's PMOS turns on as the share starts",
    "C1, GN without S": "the NMOS pre-driver's S input tied to VSS, so GN no longer waits for the switch",
}

# Commands run, for the record
RAN = []
SIMULATIONS = []

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class StudyError(Exception):
    pass


def progress(text):
    print(f"-- {text}", file=sys.stderr, flush=True)


# Netlist values

def spice_value(text):
    """Number of a SPICE value with an engineering suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise StudyError(f"not a SPICE value: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def replace_once(text, pattern, function):
    """Substitute a pattern that must occur exactly once."""
    result, count = re.subn(pattern, function, text, flags=re.M)
    if count != 1:
        raise StudyError(f"{count} matches of {pattern!r}, expected exactly one")
    return result


def scale_extracted(cells, scale):
    """Scale every extracted wiring capacitor, refusing any other capacitor."""
    lines = []
    count = 0
    for line in cells.splitlines():
        match = re.fullmatch(r"(Cw\d+ \S+ \S+) (\S+)", line)
        if match:
            line = f"{match.group(1)} {spice_value(match.group(2)) * scale:.6g}"
            count += 1
        elif re.match(r"^c", line, flags=re.I):
            raise StudyError(f"unexpected capacitor in the extracted netlist: {line}")
        lines.append(line)
    if count == 0:
        raise StudyError("the extracted netlist has no wiring capacitors")
    return "\n".join(lines) + "\n"


def net_totals(cells):
    """Extracted capacitance of every net, coupling counted on both nets, supplies left out."""
    totals = collections.Counter()
    for line in cells.splitlines():
        match = re.fullmatch(r"Cw\d+ (\S+) (\S+) (\S+)", line)
        if not match:
            if re.match(r"^c", line, flags=re.I):
                raise StudyError(f"unreadable capacitor in the extracted netlist: {line}")
            continue
        for net in (match.group(1), match.group(2)):
            if net not in SUPPLIES:
                totals[net] += spice_value(match.group(3))
    if not totals:
        raise StudyError("no extracted net totals")
    return totals


def subckt_devices(text, name):
    """Instance lines of one subcircuit, as (name, nodes, model, parameters)."""
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise StudyError(f"no subcircuit {name}")
    words = match.group(1).split()
    ports = [word.upper() for word in words if "=" not in word]
    defaults = dict(word.split("=", 1) for word in words if "=" in word)
    devices = {}
    for line in match.group(2).splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        params = {}
        nodes = []
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                value = defaults.get(value.strip("{}"), value)
                params[key.lower()] = spice_value(value) if key.lower() in ("w", "l") else value
            else:
                nodes.append(field.upper())
        devices[fields[0].upper()] = (tuple(nodes[:-1]), nodes[-1].lower(), tuple(sorted(params.items())))
    return ports, devices


def internal_nets(ports, devices):
    nets = {node for nodes, _, _ in devices.values() for node in nodes}
    return sorted(nets - set(ports) - SUPPLIES)


def lumped_cells(schematic, extracted, scale):
    """The schematic with every extracted net total lumped to ground."""
    totals = net_totals(extracted)
    slice_ports, slice_devices = subckt_devices(schematic, "aardec_crd")
    core_ports, core_devices = subckt_devices(schematic, "aardec_crpd")
    slice_nets = internal_nets(slice_ports, slice_devices)
    core_nets = internal_nets(core_ports, core_devices) + [port for port in core_ports if port not in SUPPLIES]
    instances = sorted(name for name, (_, model, _) in core_devices.items() if model == "aardec_crd")

    # Map every extracted net onto a schematic net
    wanted = {f"{instance.lower()}_{net.lower()}" for instance in instances for net in slice_nets}
    wanted |= {net.lower() for net in core_nets}
    found = {net.lower() for net in totals}
    if found != wanted:
        raise StudyError(f"extracted nets do not match the schematic: only extracted {sorted(found - wanted)}, "
                         f"only in the schematic {sorted(wanted - found)}")
    total = {net.lower(): value * scale for net, value in totals.items()}

    # Lump the slice nets through parameters of each instance
    names = {net: f"cap_{net.lower()}" for net in slice_nets}
    text = edit_subckt(schematic, "aardec_crd",
                       lambda header: header + " " + " ".join(f"{p}=0" for p in names.values()),
                       [f"CL{net} {net} VSS {{{p}}}" for net, p in names.items()])
    for instance in instances:
        values = " ".join(f"{p}={total[f'{instance.lower()}_{net.lower()}']:.4g}" for net, p in names.items())
        text = replace_once(text, rf"^({instance} .* aardec_crd)$", lambda m, v=values: f"{m.group(1)} {v}")
    return edit_subckt(text, "aardec_crpd", lambda header: header,
                       [f"CT{net} {net} VSS {total[net.lower()]:.4g}" for net in core_nets])


def edit_subckt(text, name, header, lines):
    """Rewrite a subcircuit's header line and add lines ahead of its end."""
    def rewrite(match):
        return header(match.group(1)) + match.group(2) + "\n".join(lines) + "\n" + match.group(3)
    result, count = re.subn(rf"^(\.subckt {name} [^\n]*)(.*?^)(\.ends[^\n]*)$", rewrite, text,
                            flags=re.M | re.S | re.I)
    if count != 1:
        raise StudyError(f"{count} subcircuits {name}, expected exactly one")
    return result


# Peer

def drop_peer(text):
    """A deck or netlist without any subcircuit of the peer of its own."""
    return re.sub(rf"^\.subckt {PEER}\s[^\n]*\n.*?^\.ends\b[^\n]*(\n|\Z)", "", text, flags=re.M | re.S | re.I)


def peer_netlist(text, source):
    """The drawn peer's extracted subcircuit, refusing a schematic or a garbled netlist."""
    found = re.findall(rf"^\.subckt {PEER}\s([^\n]*)\n(.*?)^\.ends\b", text, flags=re.M | re.S | re.I)
    if len(found) != 1:
        raise StudyError(f"{source} holds {len(found)} subcircuits {PEER}, expected exactly one")
    ports, body = found[0]
    if "=" in ports:
        raise StudyError(f"{source}: {PEER} takes parameters, so it is a schematic and not the extraction")
    if ports.upper().split() != PEER_PORTS:
        raise StudyError(f"{source}: {PEER} has ports {ports.strip()}, expected {' '.join(PEER_PORTS)}")

    # Take transistors and wiring capacitors alone
    devices = 0
    for line in body.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if re.fullmatch(r"X\S+( \S+){4} sg13_lv_[np]mos( \S+=\S+)+", line, flags=re.I):
            devices += 1
        elif not line.startswith("Cw"):
            raise StudyError(f"{source}: unexpected line in the extracted {PEER}: {line}")
    if not devices:
        raise StudyError(f"{source}: the extracted {PEER} has no transistors")
    try:
        net_totals(body)
    except StudyError as error:
        raise StudyError(f"{source}: {error}") from None
    return f".subckt {PEER} {ports.strip()}\n{body}.ends {PEER}\n"


def read_peer(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no extracted peer at {path}")
    progress(f"peer from {path}")
    return peer_netlist(path.read_text(errors="replace"), path)


def bare_peer(deck):
    """A base deck whose peer is the bare instance, with no copied wiring and no schematic of its own."""
    deck = drop_peer(deck)
    deck = re.sub(r"^c(?:g[01]p g[01]p|p[0-3] p[0-3]) 0 \S+\n", "", deck, flags=re.M | re.I)
    deck = replace_once(deck, rf"^xpeer g0p g1p p0 p1 p2 p3 vpeer 0 {PEER}\b.*$", lambda match: PEER_INSTANCE)
    for line in deck.splitlines():
        if re.match(r"c", line, flags=re.I) and PEER_NETS & {node.lower() for node in line.split()[1:3]}:
            raise StudyError(f"the base deck still puts wiring on the peer: {line}")
    return deck


def with_peer(cells, peer):
    return drop_peer(cells).rstrip("\n") + "\n" + peer


# Candidate netlists

def mos(name, drain, gate, source, model, w=0.15, l=0.13):
    bulk = "VDD" if model == "pmos" else "VSS"
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{model} w={w:g}u l={l:g}u"


def slice_netlist(form, latch, decode, switch_pmos_l=0.13, fault=None, meters=False, budget=BUDGET):
    """One line slice of a candidate, with its budget wiring as one capacitor a net."""
    net, xd, series = (budget["net"], budget["xd"], budget["series"]) if budget else (0, 0, 0)
    ports = "D DB PDCR PDCRB LINE CS VDD VDDC VSS" if decode == "nand" else "D PDCR PDCRB LINE CS VDD VDDC VSS"
    lines = [f".subckt aardec_crd {ports}",
             mos("XMTN", "D", "PDCRB", "X", "nmos"), mos("XMTP", "D", "PDCR", "X", "pmos")]
    wiring = {"X": xd}

    # Latch
    if latch == "static":
        lines += [mos("XMPX", "XB", "X", "VDDC", "pmos"), mos("XMNX", "XB", "X", "VSS", "nmos"),
                  mos("XMPK", "X", "XB", "KP", "pmos"), mos("XMPKR", "KP", "VSS", "VDDC", "pmos", l=1),
                  mos("XMNK", "X", "XB", "KN", "nmos"), mos("XMNKR", "KN", "VDDC", "VSS", "nmos", l=2)]
        wiring.update(XB=net, KP=series, KN=series)

    # Switch gate and pre-drivers
    gp_input = "D" if fault == "gp_on_decode" else "X"
    gn_switch = "VSS" if fault == "no_switch_wait" else "S"
    nand = [mos("XMPP1", "GP", gp_input, "VDDC", "pmos"), mos("XMPP2", "GP", "D", "VDDC", "pmos"),
            mos("XMNP1", "GP", gp_input, "NP1", "nmos")]
    if form == "landed":
        lines += [mos("XMN1", "DB", "XB", "SHB", "nmos"), mos("XMP1", "DB", "X", "SHB", "pmos"),
                  mos("XMN2", "D", "X", "SHB", "nmos"), mos("XMP2", "D", "XB", "SHB", "pmos")]
        lines += nand + [mos("XMNP2", "NP1", "D", "S", "nmos")]
        lines += [mos("XMPN1", "NN1", "X", "VDDC", "pmos"), mos("XMPN2", "NN2", "D", "NN1", "pmos"),
                  mos("XMPN3", "GN", "S", "NN2", "pmos"), mos("XMNN1", "GN", "X", "VSS", "nmos"),
                  mos("XMNN2", "GN", "D", "VSS", "nmos"), mos("XMNN3", "GN", "S", "VSS", "nmos")]
        lines += [mos("XMPI1", "NI1", "SHB", "GP", "pmos"), mos("XMPI2", "S", "GN", "NI1", "pmos"),
                  mos("XMNI1", "S", "SHB", "VSS", "nmos"), mos("XMNI2", "S", "GN", "VSS", "nmos")]
        wiring.update(SHB=net, GP=net, NP1=series, NN1=series, NN2=series, GN=net, NI1=series, S=net)
    elif form == "xord":
        lines += [mos("XMPA1", "NA1", "X", "VDDC", "pmos"), mos("XMPA2", "NSB", "D", "NA1", "pmos"),
                  mos("XMNA1", "NSB", "X", "VSS", "nmos"), mos("XMNA2", "NSB", "D", "VSS", "nmos"),
                  mos("XMPS", "S", "NSB", "VDDC", "pmos", l=switch_pmos_l), mos("XMNS", "S", "NSB", "VSS", "nmos")]
        lines += [mos("XMPN1", "NN1", "X", "VDDC", "pmos"), mos("XMPN2", "NN2", "D", "NN1", "pmos"),
                  mos("XMPN3", "GN", gn_switch, "NN2", "pmos"), mos("XMNN1", "GN", "X", "VSS", "nmos"),
                  mos("XMNN2", "GN", "D", "VSS", "nmos"), mos("XMNN3", "GN", gn_switch, "VSS", "nmos")]
        lines += nand + [mos("XMNP2", "NP1", "D", "VSS", "nmos")]
        wiring.update(NA1=series, NSB=net, S=net, NN1=series, NN2=series, GN=net, GP=net, NP1=series)
    elif form == "gn2":
        lines += [mos("XMPN1", "NN1", "X", "VDDC", "pmos"), mos("XMPN2", "GN", "D", "NN1", "pmos"),
                  mos("XMNN1", "GN", "X", "VSS", "nmos"), mos("XMNN2", "GN", "D", "VSS", "nmos"),
                  mos("XMPS", "S", "GN", "VDDC", "pmos", l=switch_pmos_l), mos("XMNS", "S", "GN", "VSS", "nmos")]
        lines += nand + [mos("XMNP2", "NP1", "D", "VSS", "nmos")]
        wiring.update(NN1=series, GN=net, S=net, GP=net, NP1=series)
    else:
        raise StudyError(f"unknown form {form}")

    # Share switch and line driver
    # The output devices are metered at their sources, so that the charge of their own drain
    # junctions, which moves with the line, does not read as a crowbar.
    pmos_source, nmos_source, switch_line = ("LP", "LN", "LS") if meters else ("VDD", "VSS", "LINE")
    lines += [f"XMSN {switch_line} S CS VSS sg13_lv_nmos w=1.05u l=0.35u",
              mos("XMPL", "LINE", "GP", pmos_source, "pmos", w=1.2),
              mos("XMNL", "LINE", "GN", nmos_source, "nmos", w=0.6)]
    if meters:
        lines += ["VMP VDD LP 0", "VMN LN VSS 0", "VMS LINE LS 0"]
    if budget:
        lines += [f"CW{name} {name} VSS {value:.4g}" for name, value in wiring.items()]
    lines.append(".ends aardec_crd")
    return "\n".join(lines)


def core_netlist(decode, budget=BUDGET):
    """The four slices on one share node with the decode, the input inverters and PDCRB."""
    lines = [".subckt aardec_crpd G0 G1 PDCR L0 L1 L2 L3 VDD VDDC VSS",
             mos("XMPI0", "G0B", "G0", "VDDC", "pmos"), mos("XMNI0", "G0B", "G0", "VSS", "nmos"),
             mos("XMPI1", "G1B", "G1", "VDDC", "pmos"), mos("XMNI1", "G1B", "G1", "VSS", "nmos")]
    wiring = {name: budget["route"] for name in ("G0", "G1", "G0B", "G1B", "PDCR", "PDCRB", "CS")} if budget else {}
    true_inputs = {0: ("G0B", "G1B"), 1: ("G0", "G1B"), 2: ("G0B", "G1"), 3: ("G0", "G1")}
    complement = {"G0": "G0B", "G0B": "G0", "G1": "G1B", "G1B": "G1"}

    # Decode of each line
    for k, (first, second) in true_inputs.items():
        if decode == "nand":
            lines += [mos(f"XMPA{k}", f"DB{k}", first, "VDDC", "pmos"), mos(f"XMPB{k}", f"DB{k}", second, "VDDC", "pmos"),
                      mos(f"XMNA{k}", f"DB{k}", first, f"NS{k}", "nmos"), mos(f"XMNB{k}", f"NS{k}", second, "VSS", "nmos"),
                      mos(f"XMPD{k}", f"D{k}", f"DB{k}", "VDDC", "pmos"), mos(f"XMND{k}", f"D{k}", f"DB{k}", "VSS", "nmos")]
            if budget:
                wiring.update({f"DB{k}": budget["net"], f"NS{k}": budget["series"], f"D{k}": budget["xd"]})
        else:
            first, second = complement[first], complement[second]
            lines += [mos(f"XMPA{k}", f"NS{k}", first, "VDDC", "pmos"), mos(f"XMPB{k}", f"D{k}", second, f"NS{k}", "pmos"),
                      mos(f"XMNA{k}", f"D{k}", first, "VSS", "nmos"), mos(f"XMNB{k}", f"D{k}", second, "VSS", "nmos")]
            if budget:
                wiring.update({f"NS{k}": budget["series"], f"D{k}": budget["xd"]})

    lines += [mos("XMPC1", "PDCRB", "PDCR", "VDDC", "pmos"), mos("XMNC1", "PDCRB", "PDCR", "VSS", "nmos")]
    for k in range(4):
        decode_nets = f"D{k} DB{k}" if decode == "nand" else f"D{k}"
        lines.append(f"XD{k} {decode_nets} PDCR PDCRB L{k} CS VDD VDDC VSS aardec_crd")
        if budget:
            wiring[f"L{k}"] = budget["line"]
    lines += [f"CR{name} {name} VSS {value:.4g}" for name, value in wiring.items()]
    lines.append(".ends aardec_crpd")
    return "\n".join(lines)


def candidate_cells(options, fault=None, meters=False, budget=BUDGET):
    options = dict(options)
    return ("* Candidate recycling core\n" + slice_netlist(fault=fault, meters=meters, budget=budget, **options)
            + "\n" + core_netlist(options["decode"], budget=budget) + "\n")


def same_devices(generated, reference, label):
    """Refuse a generated core that differs from a schematic in any device."""
    for name in ("aardec_crd", "aardec_crpd"):
        ports, devices = subckt_devices(generated, name)
        reference_ports, reference_devices = subckt_devices(reference, name)
        if ports != reference_ports:
            raise StudyError(f"{label}: ports of {name} differ: {ports} against {reference_ports}")
        for device in sorted(set(devices) | set(reference_devices)):
            if devices.get(device) != reference_devices.get(device):
                raise StudyError(f"{label}: {name} {device} differs: {devices.get(device)} "
                                 f"against {reference_devices.get(device)}")
    progress(f"{label}: generated netlist matches the schematic device for device")


# Runs

def saved_nodes(cells):
    """Every node of every slice and the core's own nets, as ngspice names them."""
    slice_ports, slice_devices = subckt_devices(cells, "aardec_crd")
    core_ports, core_devices = subckt_devices(cells, "aardec_crpd")
    nets = [net for net in internal_nets(slice_ports, slice_devices) if net not in ("LP", "LN", "LS")]
    nodes = {}
    for k in range(4):
        for net in nets:
            nodes[(k, net)] = f"xrec.xd{k}.{net.lower()}"
    for net in internal_nets(core_ports, core_devices):
        match = re.fullmatch(r"([A-Z]+)([0-3])", net)
        if match and match.group(1) in ("D", "DB", "NS"):
            nodes[(int(match.group(2)), match.group(1))] = f"xrec.{net.lower()}"
        else:
            nodes[(None, net)] = f"xrec.{net.lower()}"
    for k in range(4):
        nodes[(k, "LINE")] = f"l{k}"
    nodes.update({(None, "G0"): "g0r", (None, "G1"): "g1r", (None, "PDCR"): "pdcr"})
    return nodes


def series_nodes(cells):
    """Slice nets, and the decode nets of each line, that reach no transistor gate."""
    slice_ports, slice_devices = subckt_devices(cells, "aardec_crd")
    core_ports, core_devices = subckt_devices(cells, "aardec_crpd")
    slice_gates = gate_nets(slice_devices)
    core_gates = gate_nets(core_devices)
    for nodes, model, _ in core_devices.values():
        if model == "aardec_crd":
            core_gates |= {node for node, port in zip(nodes, slice_ports) if port in slice_gates}
    series = {net for net in internal_nets(slice_ports, slice_devices) if net not in slice_gates}
    for net in internal_nets(core_ports, core_devices):
        match = re.fullmatch(r"(D|DB|NS)[0-3]", net)
        if match and net not in core_gates:
            series.add(match.group(1))
    return series


def gate_nets(devices):
    return {nodes[1] for nodes, model, _ in devices.values() if model.startswith("sg13_")}


def meter_names():
    return [f"xrec.xd{k}.{meter}" for k in range(4) for meter in ("vmp", "vmn", "vms")]


def instrument(deck, nodes=None):
    """Write the meter currents and the saved nodes to files of their own."""
    meters = " ".join(f"v.{name}#branch" for name in meter_names())
    columns = " ".join(f"i(v.{name})" for name in meter_names())
    extra = f"save {meters}\n"
    writes = f"wrdata meters.txt {columns}\n"
    if nodes:
        extra += "save " + " ".join(nodes.values()) + "\n"
        writes += "wrdata nodes.txt " + " ".join(f"v({node})" for node in nodes.values()) + "\n"
    deck = replace_once(deck, r"^(tran 100p 218n)$", lambda m: extra + m.group(1))
    return replace_once(deck, rf'^(echo "{DONE}")$', lambda m: writes + m.group(1))


def osdi_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (folder / name).is_file():
            raise StudyError(f"{folder / name} is missing")
    return folder


def simulate(folder, deck, cells, files):
    """Run one deck with ngspice in a fresh folder and read back every file it must write."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi_folder()))
    SIMULATIONS.append(folder)
    with open(folder / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=1800).returncode
    text = (folder / "run.log").read_text(errors="replace")
    if code != 0 or DONE not in text:
        raise StudyError(f"ngspice failed in {folder} (exit {code}), see run.log")
    return {name: pe.load_waves(str(folder / name), columns) for name, columns in files.items()}


def base_deck(base, corner):
    return (base / corner / "run.sp").read_text()


def energies(steps):
    """Mean energy of each supply per step in fJ, and the ratio to the peer."""
    if not steps:
        raise StudyError("no measured steps")
    result = {source: sum(step[source] for step in steps) / len(steps) * 1e15
              for source in ("vline", "vctrl", "vpdcr", "vpeer")}
    if result["vpeer"] <= 0:
        raise StudyError("the peer drew no energy")
    result["ratio"] = (result["vline"] + result["vctrl"] + result["vpdcr"]) / result["vpeer"]
    return result


def changing(steps):
    result = [step for step in steps if step["old"] != step["new"]]
    if not result:
        raise StudyError("no step changed pair 0")
    return result


def share_levels(steps):
    """Lowest level of a rising line and highest of a falling line at the PDCR fall."""
    steps = changing(steps)
    rising = min(step["levels"][step["new"]] for step in steps)
    falling = max(step["levels"][step["old"]] for step in steps)
    return rising, falling


def pdcr_fall(waves, step, vdd):
    falls = pe.crossings(waves["time"], waves["v(pdcrs)"], vdd / 2, rising=False)
    falls = falls[(falls > step["change"]) & (falls < step["change"] + pe.STEP_PERIOD - pe.CHANGE_DELAY)]
    if len(falls) != 1:
        raise StudyError(f"no single PDCR fall after the change at {step['change'] * 1e9:.2f} ns")
    return float(falls[0])


def settle_time(waves, steps, vdd):
    """Worst time from the PDCR fall to the new line at 90% and the old line at 10% of VDD."""
    time = waves["time"]
    worst = None
    for step in changing(steps):
        fall = pdcr_fall(waves, step, vdd)
        stop = step["change"] - pe.CHANGE_DELAY + pe.STEP_PERIOD
        up = pe.crossings(time, waves[f"v(l{step['new']})"], 0.9 * vdd, rising=True)
        down = pe.crossings(time, waves[f"v(l{step['old']})"], 0.1 * vdd, rising=False)
        up = up[(up > fall) & (up < stop)]
        down = down[(down > fall) & (down < stop)]
        if not len(up) or not len(down):
            raise StudyError(f"the lines do not settle after the PDCR fall at {fall * 1e9:.2f} ns")
        settle = max(up[0], down[0]) - fall
        worst = settle if worst is None else max(worst, settle)
    return worst


def handover_waste(waves, meters, steps, vdd, window=WASTE_WINDOW):
    """Charge lost at the start and the end of the share, as energy at VDD, mean per changing step.

    The switch meters read positive from the line towards CS, the NMOS meters from the NMOS source
    to VSS and the PMOS meters from VDD into the PMOS source.
    """
    time = meters["time"]
    starts, ends = [], []
    for step in changing(steps):
        old, new = step["old"], step["new"]
        switch_old = meters[f"i(v.xrec.xd{old}.vms)"]
        switch_new = meters[f"i(v.xrec.xd{new}.vms)"]
        nmos_new = meters[f"i(v.xrec.xd{new}.vmn)"]
        pmos_old = meters[f"i(v.xrec.xd{old}.vmp)"]

        # Start: shared charge that an output device still on takes away or feeds
        crowbar = (np.minimum(np.maximum(-switch_new, 0), np.maximum(nmos_new, 0))
                   + np.minimum(np.maximum(pmos_old, 0), np.maximum(switch_old, 0)))
        starts.append(pe.integral(time, crowbar, step["change"], step["change"] + window) * vdd)

        # End: charge pushed into the falling line through its switch after the PDCR fall
        fall = pdcr_fall(waves, step, vdd)
        ends.append(pe.integral(time, np.maximum(-switch_old, 0), fall, fall + window) * vdd)
    return float(np.mean(starts)) * 1e15, float(np.mean(ends)) * 1e15


def rise(signal):
    """Largest rise of a signal over any earlier sample."""
    return float(np.max(signal - np.minimum.accumulate(signal)))


def rising_nets(nodes, names, steps, vdd, series=()):
    """Nets that rise by more than VDD/2 within each changing step.

    Slice nets count in the old and the new slice, the line outputs are left out, and series
    nodes and the core's shared nets are counted apart. Returns the mean count of each group,
    how often each net rose and the number of changing steps.
    """
    time = nodes["time"]
    steps = changing(steps)
    counts = {group: [] for group in ("slice", "series", "shared")}
    seen = collections.Counter()
    for step in steps:
        start = step["change"] - pe.CHANGE_DELAY
        inside = (time >= start) & (time < start + pe.STEP_PERIOD)
        if np.count_nonzero(inside) < 2:
            raise StudyError(f"no samples in the step at {step['change'] * 1e9:.2f} ns")
        step_counts = dict.fromkeys(counts, 0)
        for (line, net), node in names.items():
            if line is None:
                role = "shared"
            elif line == step["new"]:
                role = "new"
            elif line == step["old"]:
                role = "old"
            else:
                continue
            if net == "LINE" or rise(nodes[f"v({node})"][inside]) <= vdd / 2:
                continue
            seen[(role, net)] += 1
            step_counts["shared" if role == "shared" else "series" if net in series else "slice"] += 1
        for group, count in step_counts.items():
            counts[group].append(count)
    return {group: float(np.mean(values)) for group, values in counts.items()}, seen, len(steps)


def rise_names(seen, total, roles, nets=None):
    """Rising nets of some roles, optionally of a set of nets alone, with how often each rose."""
    order = {"new": 0, "old": 1, "shared": 2}
    words = []
    for (role, net), count in sorted(seen.items(), key=lambda item: (order[item[0][0]], item[0][1])):
        if role in roles and (nets is None or net in nets):
            label = net if role == "shared" else f"{net} ({role})"
            words.append(label if count == total else f"{label} {count}/{total}")
    return ", ".join(words) or "none"


def measure(waves, meters=None, nodes=None, names=None, series=(), full=True):
    vdd, steps = pe.analyse(waves)
    result = energies(steps)
    if not full:
        return result
    result["rise_min"], result["fall_max"] = share_levels(steps)
    result["settle"] = settle_time(waves, steps, vdd) * 1e9
    result["waste_start"], result["waste_end"] = handover_waste(waves, meters, steps, vdd)
    result["rises"], result["seen"], result["changing"] = rising_nets(nodes, names, steps, vdd, series)
    return result


def run_candidate(label, options, corner, base, peer, fault=None, scale=1.0, full=True):
    budget = {kind: value * scale for kind, value in BUDGET.items()}
    cells = candidate_cells(options, fault=fault, meters=full, budget=budget)
    deck = bare_peer(base_deck(base, corner))
    files = {pe.WAVES: pe.COLUMNS}
    names = None
    series = ()
    if full:
        names = saved_nodes(cells)
        series = series_nodes(cells)
        deck = instrument(deck, names)
        files["meters.txt"] = [f"i(v.{name})" for name in meter_names()]
        files["nodes.txt"] = [f"v({node})" for node in names.values()]
    folder = STUDY / "runs" / re.sub(r"[^A-Za-z0-9.]+", "_", label) / corner
    progress(f"simulating {label} at {corner}")
    read = simulate(folder, deck, with_peer(cells, peer), files)
    result = measure(read[pe.WAVES], read.get("meters.txt"), read.get("nodes.txt"), names, series, full=full)
    result["series"] = series
    progress(f"{label} at {corner}: ratio {result['ratio']:.4f}")
    return result


def run_all(jobs, tasks):
    """Run (key, function, arguments) tasks with at most jobs ngspice processes at once."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(key, pool.submit(function, *arguments)) for key, function, arguments in tasks]
        return {key: future.result() for key, future in futures}


# Base run folders

def command(arguments, cwd=ROOT, allowed=(0,)):
    progress(f"running {' '.join(arguments)} in {cwd}")
    where = Path(cwd).resolve().relative_to(ROOT)
    RAN.append(" ".join(arguments) + ("" if where == Path(".") else f"   (in {where})"))
    completed = subprocess.run(arguments, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if completed.returncode not in allowed:
        sys.stderr.write(completed.stdout)
        raise StudyError(f"{' '.join(arguments)} failed with exit {completed.returncode}")
    return completed.stdout


def base_runs(cwd, target, jobs, schematic):
    """Copy the predecoder bench's run folders out of a signoff run and check each of them."""
    arguments = ["signoff", "sim", CONFIG, "predecoder", "--corner", ",".join(CORNERS), "-j", str(jobs)]
    if schematic:
        arguments.append("--schematic")

    # A missed row exits 1, which still leaves complete run folders
    command(arguments, cwd=cwd, allowed=(0, 1))
    if target.exists():
        shutil.rmtree(target)
    for corner in CORNERS:
        source = cwd / SIGNOFF_RUNS / corner
        if DONE not in (source / "run.log").read_text(errors="replace"):
            raise StudyError(f"the signoff run in {source} did not finish")
        shutil.copytree(source, target / corner)
        pe.analyse(pe.load_waves(str(target / corner / pe.WAVES)))
    progress(f"base runs in {target}")


def remove_worktree(path):
    if path.exists():
        command(["git", "worktree", "remove", "--force", str(path)])
    command(["git", "worktree", "prune"])


def landed_bases(jobs):
    """Extracted and schematic run folders of the landed core, from a worktree of its commit."""
    worktree = STUDY / "landed"
    remove_worktree(worktree)
    command(["git", "worktree", "add", "--detach", str(worktree), LANDED_COMMIT])
    try:
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
        command(["make", "layout", f"PYTHON_EXE={python}"], cwd=ROOT / worktree)
        command(["signoff", "extract", CONFIG, "aardec_crpd"], cwd=ROOT / worktree)
        base_runs(ROOT / worktree, STUDY / "base" / "landed_extracted", jobs, schematic=False)
        base_runs(ROOT / worktree, STUDY / "base" / "landed_schematic", jobs, schematic=True)
        landed = "".join((ROOT / worktree / "spice" / f"{name}.spice").read_text()
                         for name in ("aardec_crd", "aardec_crpd"))
    finally:
        remove_worktree(worktree)
    return landed


# Parts of the study

def run_calibration(jobs, peer):
    extracted = STUDY / "base" / "landed_extracted"
    schematic = STUDY / "base" / "landed_schematic"
    peer = scale_extracted(peer, WIRE_SCALE)

    def scaled(corner):
        cells = scale_extracted(drop_peer((extracted / corner / "cells.spice").read_text()), WIRE_SCALE)
        cells = with_peer(cells, peer)
        deck = bare_peer(base_deck(extracted, corner))
        progress(f"simulating the scaled extraction at {corner}")
        waves = simulate(STUDY / "runs" / "calibration_extracted" / corner, deck, cells, {pe.WAVES: pe.COLUMNS})
        return measure(waves[pe.WAVES], full=False)

    def lumped(corner):
        cells = lumped_cells(drop_peer((schematic / corner / "cells.spice").read_text()),
                             drop_peer((extracted / corner / "cells.spice").read_text()), WIRE_SCALE)
        cells = with_peer(cells, peer)
        deck = bare_peer(base_deck(schematic, corner))
        progress(f"simulating the lumped schematic at {corner}")
        waves = simulate(STUDY / "runs" / "calibration_lumped" / corner, deck, cells, {pe.WAVES: pe.COLUMNS})
        return measure(waves[pe.WAVES], full=False)

    tasks = [(("E", corner), scaled, (corner,)) for corner in CORNERS]
    tasks += [(("L", corner), lumped, (corner,)) for corner in CORNERS]
    results = run_all(jobs, tasks)

    print(f"## Calibration: landed core at {WIRE_SCALE:.2f} times its extracted wiring\n")
    print("| corner | E extracted | L lumped | L - E | gate 0.796 + (L - E) |")
    print("|--------|-------------|----------|-------|----------------------|")
    gates = {}
    for corner in CORNERS:
        extracted_ratio, lumped_ratio = results[("E", corner)]["ratio"], results[("L", corner)]["ratio"]
        gates[corner] = GATE_BASE + lumped_ratio - extracted_ratio
        print(f"| {corner:6s} | {extracted_ratio:.4f}      | {lumped_ratio:.4f}   | {lumped_ratio - extracted_ratio:+.4f} "
              f"| {gates[corner]:.4f}               |")
    print(flush=True)
    return gates


def candidate_table(title, results, labels, gates):
    print(f"## {title}\n")
    print("| candidate | corner | ratio | gate | line fJ | control fJ | PDCR fJ | peer fJ | settle ns "
          "| lowest rising | highest falling | waste start fJ | waste end fJ |")
    print("|-----------|--------|-------|------|---------|------------|---------|---------|-----------"
          "|---------------|-----------------|----------------|--------------|")
    for label in labels:
        for corner in CORNERS:
            r = results[(label, corner)]
            print(f"| {label:9s} | {corner:6s} | {r['ratio']:.4f} | {gates[corner]:.3f} | {r['vline']:7.1f} "
                  f"| {r['vctrl']:10.1f} | {r['vpdcr']:7.1f} | {r['vpeer']:7.1f} | {r['settle']:9.2f} "
                  f"| {r['rise_min']:13.3f} | {r['fall_max']:15.3f} | {r['waste_start']:14.2f} "
                  f"| {r['waste_end']:12.2f} |")
    print(flush=True)


def rise_table(results, labels):
    print("## Nets rising by more than VDD/2 per changing step\n")
    print("Counted from the saved nodes of the old and the new slice, with the line outputs left out. "
          "Series nodes, which reach no gate, and the core's shared nets are counted apart. A count such "
          "as 4/7 gives the changing steps in which a net rose.\n")
    print("| candidate | corner | slice nets | series nodes | shared nets |")
    print("|-----------|--------|------------|--------------|-------------|")
    for label in labels:
        for corner in CORNERS:
            rises = results[(label, corner)]["rises"]
            print(f"| {label:9s} | {corner:6s} | {rises['slice']:10.2f} | {rises['series']:12.2f} "
                  f"| {rises['shared']:11.2f} |")
    print()
    for label in labels:
        for corner in CORNERS:
            r = results[(label, corner)]
            gates = {net for _, net in r["seen"]} - set(r["series"])
            print(f"- {label} {corner}. Slice: {rise_names(r['seen'], r['changing'], ('new', 'old'), gates)}. "
                  f"Series: {rise_names(r['seen'], r['changing'], ('new', 'old'), r['series'])}. "
                  f"Shared: {rise_names(r['seen'], r['changing'], ('shared',))}.")
    print(flush=True)


def study(jobs, peer_path=None):
    # Extracted peer
    if peer_path is None:
        command(["signoff", "extract", CONFIG, PEER])
        peer_path = PEER_EXTRACTED
    peer = read_peer(peer_path)

    # Base run folders
    STUDY.mkdir(parents=True, exist_ok=True)
    schematic_base = STUDY / "base" / "schematic"
    base_runs(ROOT, schematic_base, jobs, schematic=True)
    landed = landed_bases(jobs)

    # Check the generated netlists against both schematics
    chosen = "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in ("aardec_crd", "aardec_crpd"))
    same_devices(candidate_cells(CANDIDATES["E"], budget=None), chosen, "E")
    same_devices(candidate_cells(CANDIDATES["C0"], budget=None), landed, "C0")

    gates = run_calibration(jobs, peer)

    # Candidates at the budget wiring
    tasks = [((label, corner), run_candidate, (label, options, corner, schematic_base, peer))
             for label, options in CANDIDATES.items() for corner in CORNERS]
    results = run_all(jobs, tasks)
    print("## Candidates\n")
    for label in CANDIDATES:
        print(f"- {label}: {DESCRIPTIONS[label]}")
    print()
    candidate_table("Candidates at the budget wiring", results, list(CANDIDATES), gates)
    rise_table(results, list(CANDIDATES))

    # Sensitivity to the wiring
    tasks = [((f"{label} x{scale:.1f}", corner), run_candidate,
              (f"{label} x{scale:.1f}", CANDIDATES[label], corner, schematic_base, peer, None, scale))
             for label in ("C1", "E") for scale in SCALES for corner in CORNERS]
    scaled = run_all(jobs, tasks)
    labels = [f"{label} x{scale:.1f}" for label in ("C1", "E") for scale in SCALES]
    candidate_table("Budget wiring times 1.5 and 2.0", scaled, labels, gates)

    # Planted slips
    tasks = [((label, corner), run_candidate,
              (label, CANDIDATES[candidate], corner, schematic_base, peer, fault, 1.0, False))
             for label, (candidate, fault) in SLIPS.items() for corner in CORNERS]
    slips = run_all(jobs, tasks)
    print("## Planted slips at the budget wiring\n")
    print("| slip | " + " | ".join(f"{corner} ratio" for corner in CORNERS) + " |")
    print("|------|" + "|".join("----------" for _ in CORNERS) + "|")
    for label in SLIPS:
        print(f"| {label} | " + " | ".join(f"{slips[(label, corner)]['ratio']:.4f}  " for corner in CORNERS) + " |")
    print()
    for label in SLIPS:
        print(f"- {label}: {SLIP_DESCRIPTIONS[label]}")
    print(flush=True)
    return peer_path


def header(jobs, peer_path):
    """Opening lines of the record: its source, the commands and the budget wiring."""
    runs = sorted({folder.parent.relative_to(STUDY / "runs").parts[0] for folder in SIMULATIONS})
    lines = ["Recycling core circuit study, generated by benches/crd_study.py through `make crd-study`", "",
             f"Commands (from the project's root, one thread per ngspice run, at most {jobs} at once):"]
    lines += [f"  {text}" for text in dict.fromkeys(RAN) if not text.startswith("git worktree remove")
              and text != "git worktree prune"]
    lines += [f"  ngspice -b run.sp   ({len(SIMULATIONS)} runs, one folder each under {STUDY / 'runs'}, "
              f"{len(runs)} decks at {', '.join(CORNERS)})",
              f"Date:     {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}",
              "Source:   schematic of each candidate with its budget wiring lumped to ground on every net,",
              "          predecoder bench (benches/predecoder.sp, benches/predecoder_energy.py), nominal.",
              f"          The calibration rows are the landed core ({LANDED_COMMIT}) extracted, and its schematic",
              "          with the extracted net totals lumped, both wired at "
              f"{WIRE_SCALE:.2f} times the extraction.",
              f"          The peer is the drawn {PEER} as extracted ({peer_path}) in every deck.",
              "",
              "The candidates are generated by the tool and checked device for device against the schematic of",
              f"the chosen core (E, spice/) and of the landed core (C0, {LANDED_COMMIT}). The peer keeps its own",
              "extracted wiring beside every candidate, also where the candidate's budget is scaled. In the",
              f"calibration its wiring is scaled by {WIRE_SCALE:.2f} with the landed core's. The gate of each corner is",
              "0.796 + (L - E) from the calibration.",
              "",
              "Hand-over waste is read from zero-volt sources in series with each share switch (line side)",
              "and at the sources of the two output devices. The start figure is the charge that an output",
              "device still on passes while its line shares, in the first 2 ns after the address change. The",
              "end figure is the charge into the falling line through its switch in the 2 ns after the PDCR",
              "fall, and it includes the charge of the switch's own drain junction on the line side.",
              "",
              "## Budget wiring",
              "",
              "| nets | capacitance to ground |",
              "|------|-----------------------|",
              f"| toggling slice nets (XB, S, SHB, GN, GP, NSB, DB) | {BUDGET['net'] * 1e15:.2f} fF |",
              f"| X and D | {BUDGET['xd'] * 1e15:.2f} fF |",
              f"| series nodes | {BUDGET['series'] * 1e15:.2f} fF |",
              f"| G0, G1, G0B, G1B, PDCR, PDCRB, CS routes | {BUDGET['route'] * 1e15:.2f} fF |",
              f"| each line output | {BUDGET['line'] * 1e15:.2f} fF |"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Recycling core circuit study")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (default 3)")
    parser.add_argument("--output", type=Path, help="file for the record (default standard output)")
    parser.add_argument("--peer", type=Path,
                        help=f"netlist holding the extracted {PEER}, such as a signoff run's cells.spice "
                             f"(default: signoff extract {CONFIG} {PEER})")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    output = args.output.resolve() if args.output else None
    peer_path = args.peer.resolve() if args.peer else None
    if peer_path and peer_path.is_relative_to(ROOT):
        peer_path = peer_path.relative_to(ROOT)
    os.chdir(ROOT)

    # Keep the tables until the run is complete, so that a failed run leaves the old record
    tables = io.StringIO()
    try:
        with contextlib.redirect_stdout(tables):
            peer_path = study(args.jobs, peer_path)
    except (OSError, ValueError, KeyError, StudyError, subprocess.SubprocessError) as error:
        print(f"crd_study: {error}", file=sys.stderr)
        return 1
    record = header(args.jobs, peer_path) + "\n" + tables.getvalue().rstrip("\n") + "\n"
    if output:
        output.write_text(record)
        progress(f"record written to {output}")
    else:
        sys.stdout.write(record)
    progress("study complete")
    return 0


if __name__ == "__main__":
    sys.exit(main())
