#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dc_path.py  nodes without a DC path, per block and state
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
CELLS = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The first run lifts the whole block above ground, where the shunts return,
# so a node held only by them moves even when it rests at VSS, and a node
# with no path at all moves by the full lift.
SHUNT_LOW = 1e12
SHUNT_HIGH = 1e15
LIFT = 0.5
LIMIT_MV = 5.0

STATES = ["sleep", "idle", "write", "read"]
ADDRESS = 5
DATA = 0x5555
WIDTH = 16


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corner and run files
# ----------------------------------------------------------------------------

def corner_setup(name):
    """Model sections, temperature and supplies of a locked corner."""
    limits = tomllib.loads((ROOT / "signoff" / "urbal.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "urbal.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            break
    else:
        raise CheckError(f"no corner {name}")
    process = corner["process"]
    typical = "typ" if process == "tt" else None
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', typical or 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', typical or 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', typical or 'typ')}"),
        ("cornerDIO.lib", f"dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}"),
    ]
    lines = [f".lib {MODELS / file} {section}" for file, section in sections]
    lines.append(f".include {MODELS / 'sg13g2_bondpad.lib'}")
    return {
        "lines": lines,
        "options": config.get("spice", {}).get("options", ""),
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "vddp": corner["params"]["vddp"],
    }


def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, deck, init):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=3600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise CheckError(f"ngspice in {folder}: {errors[0].strip()}")
    return result


def read_raw(path):
    """Node voltages of an ASCII raw file, one dict per point."""
    if not path.exists():
        raise CheckError(f"no results in {path}")
    text = path.read_text().splitlines()
    names, kinds, points = [], [], []
    index = 0
    while index < len(text):
        line = text[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(count):
                fields = text[index + 1 + offset].split()
                name = fields[1].lower()
                names.append(name[2:-1] if name.startswith("v(") else name)
                kinds.append(fields[2])
            index += count
        elif line.startswith("Values:"):
            values = []
            for entry in text[index + 1:]:
                fields = entry.split()
                if not fields:
                    continue
                values.append(float(fields[-1]))
                if len(values) == count:
                    points.append(values)
                    values = []
            break
        index += 1
    if not points:
        raise CheckError(f"no points in {path}")
    return [{name: value for name, kind, value in zip(names, kinds, point)
             if kind == "voltage" and "#" not in name} | {"time": point[0]}
            for point in points]


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(paths):
    ports = {}
    for path in paths:
        for line in logical_lines(path):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                ports[fields[1].lower()] = [field.lower() for field in fields[2:] if "=" not in field]
    return ports


def instances(path, body, ports):
    """Instances inside subckt body (or at the top level for None)."""
    found, inside = [], body is None
    for line in logical_lines(path):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            inside = fields[1].lower() == body
            continue
        if word == ".ends":
            inside = body is None
            continue
        if not inside or not word.startswith("x"):
            continue
        params = [field for field in fields[1:] if "=" in field]
        nodes = [field.lower() for field in fields[1:] if "=" not in field]
        subckt = nodes.pop()
        if subckt in ports:
            found.append({"name": word, "subckt": subckt, "nets": nodes, "params": params})
    return found


# ----------------------------------------------------------------------------
# Macro nets in each state
# ----------------------------------------------------------------------------
# Write and read are taken in the high phase, once the replica has fired,
# at word 5 with 0x5555. The array holds a checkerboard, so word 5 holds
# 0x5555 as well and its read gives both values. A net that no powered block
# drives in a state is open.

def stored(row, column):
    return (row + column) % 2 == 1


def levels(state):
    awake = state != "sleep"
    write = state == "write"
    read = state == "read"

    def logic(on):
        return "vddp" if on else "vss"

    level = {"0": "vss", "vss": "vss", "vdda": "vdda", "vddp": "vddp"}
    for name in ("sleep", "sleep_buf", "clamp", "clamp_buf"):
        level[name] = logic(not awake)
    for name in ("pch_b", "pch_buf"):
        level[name] = logic(read)
    for name in ("wr_en", "wr_buf"):
        level[name] = logic(write)
    for name in ("rd_en", "rd_buf"):
        level[name] = logic(read)
    level["rep_start"] = logic(write or read)
    level["rep_done"] = logic(write or read)
    level["rep_rsel"] = logic(read) if awake else "open"
    level["rwl_rep"] = logic(read)
    level["rwl_busy"] = logic(read)
    level["vddpg"] = "vddp" if awake else "open"
    level["vddag"] = "vdda" if awake else "open"
    for bit in range(4):
        level[f"raq{bit}"] = logic(ADDRESS >> bit & 1)
        level[f"waq{bit}"] = logic(ADDRESS >> bit & 1)
    for row in range(WIDTH):
        level[f"wsel{row}"] = logic(write and row == ADDRESS) if awake else "open"
        level[f"rsel{row}"] = logic(read and row == ADDRESS) if awake else "open"
        level[f"wwl{row}"] = logic(write and row == ADDRESS)
        level[f"rwl{row}"] = logic(read and row == ADDRESS)
        level[f"vgnd{row}"] = "vss" if read and row == ADDRESS else "vdda"
    for column in range(WIDTH):
        bit = DATA >> column & 1
        level[f"dq{column}"] = logic(bit)
        level[f"bl{column}"] = ("vdda" if bit else "vss") if awake else "open"
        level[f"blb{column}"] = ("vss" if bit else "vdda") if awake else "open"
        read_zero = read and not stored(ADDRESS, column)
        level[f"rbl{column}"] = "vss" if read_zero else "vdda"
        level[f"so{column}"] = "vdda" if read_zero else "vss"
        level[f"ls{column}"] = logic(read_zero)
    return level


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------
# Each block is checked as every one of its instances in the macro (or a
# few, inside the array), with the macro's nets at their levels. Nets that
# the block drives itself are left free.

OUTPUTS = {
    "urbal_bitcell": {"rbl"},
    "urbal_vgnd_driver": {"vgnd"},
    "urbal_precharge": {"rbl"},
    "urbal_sense": {"so"},
    "urbal_array": {f"rbl{column}" for column in range(WIDTH)},
    "urbal_core": {f"so{column}" for column in range(WIDTH)},
    "urbal_decoder": {f"wl{row}" for row in range(WIDTH)},
    "urbal_replica": {"done"},
    "urbal_wl_driver": {"wl"},
    "urbal_rwl_detect": {"busy"},
    "urbal_write_driver": {"bl", "blb"},
    "urbal_header": {"vout"},
    "urbal_level_shifter": {"out"},
}

# The read bitline belongs to the cells during a read and to the precharge
# otherwise.
READ_OUTPUTS = {"urbal_bitcell", "urbal_array"}
IDLE_OUTPUTS = {"urbal_precharge"}


def outputs(subckt, state):
    if subckt in READ_OUTPUTS and state != "read":
        return set()
    if subckt in IDLE_OUTPUTS and state == "read":
        return set()
    return OUTPUTS.get(subckt, set())


PICKED = {
    "urbal_bitcell": {f"xc{ADDRESS}_0", f"xc{ADDRESS}_1", "xc0_0", "xc0_1"},
    "urbal_vgnd_driver": {f"xv{ADDRESS}", "xv0"},
    "urbal_precharge": {"xpch0", "xpch1"},
    "urbal_sense": {"xsense0", "xsense1"},
}


def spice_files():
    return sorted(path for path in (ROOT / "spice").glob("*.sp") if path.name != "urbal_macro.sp")


def macro_blocks():
    """Instances of every block of spice/, with their nets named as in the macro."""
    files = spice_files()
    ports = subckt_ports(files + [ROOT / "spice" / "urbal_macro.sp"])
    top = instances(ROOT / "spice" / "urbal_macro.sp", "urbal_macro", ports)
    core = next(item for item in top if item["subckt"] == "urbal_core")
    to_macro = dict(zip(ports["urbal_core"], core["nets"]))
    for item in top:
        item["nets"] = ["0" if net == "vss" else net for net in item["nets"]]
    inside = instances(ROOT / "spice" / "urbal_core.sp", "urbal_core", ports)
    inside += instances(ROOT / "spice" / "urbal_array.sp", "urbal_array", ports)
    for item in inside:
        item["nets"] = [to_macro.get(net, net) for net in item["nets"]]
        item["nets"] = ["0" if net == "vss" else net for net in item["nets"]]
    blocks = {}
    for item in top + inside:
        picked = PICKED.get(item["subckt"])
        if picked is None or item["name"] in picked:
            blocks.setdefault(item["subckt"], []).append(item)
    return blocks, ports


def bitcell_nodesets(block, instance_names):
    """Storage nodes of every bitcell in the deck, set to the checkerboard."""
    sets = []
    for name in instance_names:
        if block == "urbal_bitcell":
            match = re.fullmatch(r"xc(\d+)_(\d+)", name)
            cells = [(name, int(match.group(1)), int(match.group(2)))]
        else:
            prefix = f"{name}.xarray." if block == "urbal_core" else f"{name}."
            cells = [(f"{prefix}xc{row}_{column}", row, column)
                     for row in range(WIDTH) for column in range(WIDTH)]
        for path, row, column in cells:
            high = stored(row, column)
            sets.append((f"{path}.q", "vdd" if high else "0"))
            sets.append((f"{path}.qb", "0" if high else "vdd"))
    return sets


def block_deck(items, ports, state, includes):
    """Netlist lines of the instances, their free nets and nodesets."""
    level = levels(state)
    lines = []
    for item in items:
        driven = outputs(item["subckt"], state)
        nets = []
        for port, net in zip(ports[item["subckt"]], item["nets"]):
            if port in driven:
                nets.append(net)
                continue
            if net not in level:
                raise CheckError(f"{item['name']} {port}: no level for net {net} in {state}")
            nets.append(net if level[net] == "open" else level[net])
        lines.append(" ".join([item["name"], *nets, item["subckt"], *item["params"]]))
    return lines


# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
# Its flip-flops and latches have no single operating point, so a short
# transient walks it through the states from reset, and each state's node
# voltages seed the operating points as nodesets.

PERIOD = 1e-6
EDGE = 1e-9
SNAPSHOT = {"write": 3.4, "read": 4.4, "idle": 5.4, "sleep": 7.5}
TRAN_END = 7.6


def sequencer_inputs(ports):
    """PWL points (time in periods, level as 0 or 1) of every input."""
    steps = {}
    clock = [(0, 0)]
    for cycle in range(1, 7):
        clock += [(cycle, 1), (cycle + 0.5, 0)]
    steps["clk"] = clock
    steps["rst_n"] = [(0, 0), (0.2, 1)]
    steps["men"] = [(0, 0), (1.6, 1), (5.6, 0)]
    steps["wen"] = [(0, 0), (2.6, 1), (3.6, 0)]
    steps["ren"] = [(0, 0), (3.6, 1), (4.6, 0)]
    for bit in range(4):
        steps[f"addr{bit}"] = [(0, 0), (2.6, ADDRESS >> bit & 1)]
    for bit in range(WIDTH):
        steps[f"din{bit}"] = [(0, 0), (2.6, DATA >> bit & 1)]
        read_zero = not stored(ADDRESS, bit)
        steps[f"ls_out{bit}"] = [(0, 0), (4.2, int(read_zero)), (4.6, 0)]
    steps["rep_done"] = [(0, 0), (3.05, 1), (3.52, 0), (4.05, 1), (4.52, 0)]
    steps["rwl_rep"] = [(0, 0), (4.06, 1), (4.54, 0)]
    return {port: steps[port] for port in ports if port in steps}


def level_at(points, time):
    value = 0
    for at, level in points:
        if at <= time:
            value = level
    return value


def pwl(points, supply):
    text = ["0", "0" if points[0][1] == 0 else supply]
    for at, level in points[1:]:
        start = at * PERIOD
        before = text[-1]
        text += [f"{start:.9g}", before, f"{start + EDGE:.9g}", supply if level else "0"]
    return " ".join(text)


def sequencer_states(folder, init, setup, ports, includes):
    """Node voltages of the sequencer at each state's instant."""
    inputs = sequencer_inputs(ports["urbal_seq"])
    deck = [f"sequencer walk through its states", *setup["lines"],
            f".option {setup['options']}", f".temp {setup['temp']}",
            f".param vdd={setup['vdd']} vddp={setup['vddp']}",
            *[f".include {path}" for path in includes],
            "Vvddp vddp 0 {vddp}"]
    for port, points in inputs.items():
        deck.append(f"V{port} {port} 0 PWL({pwl(points, '{vddp}')})")
    nets = [("vddp" if port == "vdd" else "0" if port == "vss" else port)
            for port in ports["urbal_seq"]]
    deck.append("xseq " + " ".join(nets) + " urbal_seq")
    deck += [".options interp", ".control", f"tran {PERIOD / 10:.9g} {TRAN_END * PERIOD:.9g}",
             "set filetype=ascii", "write walk.raw", ".endc", ".end", ""]
    run_ngspice(folder, "\n".join(deck), init)
    points = read_raw(folder / "walk.raw")
    found = {}
    for state, at in SNAPSHOT.items():
        point = min(points, key=lambda entry: abs(entry["time"] - at * PERIOD))
        if abs(point["time"] - at * PERIOD) > PERIOD / 100:
            raise CheckError(f"sequencer walk has no point at {at} periods")
        found[state] = ({key: value for key, value in point.items()
                         if key.startswith("xseq.")},
                        {port: level_at(points_, at) for port, points_ in inputs.items()})
    return found


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def operating_point(folder, init, setup, includes, body, nodesets, title, shunt, lift):
    """Node voltages against VSS at one shunt and lift."""
    deck = [title, *setup["lines"],
            f".option {setup['options']} rshunt={shunt:g}",
            f".temp {setup['temp']}",
            f".param vdd={setup['vdd']} vddp={setup['vddp']} lift={lift}",
            *[f".include {path}" for path in includes],
            "Vlift vss 0 {lift}",
            "Vvdda vdda vss {vdd}",
            "Vvddp vddp vss {vddp}",
            *body]
    deck += [f".nodeset v({node})={{{value}+lift}}" for node, value in nodesets]
    deck += [".control", "op", "set filetype=ascii", "write op.raw", ".endc", ".end", ""]
    result = run_ngspice(folder, "\n".join(deck), init)
    if "Transient op started" in result.stdout + result.stderr:
        print(f"note: {title}, shunt {shunt:g}, found its operating point by a transient")
    point = read_raw(folder / "op.raw")[0]
    if "vss" not in point:
        raise CheckError(f"no operating point in {folder}")
    return {node: value - point["vss"] for node, value in point.items()
            if node not in ("time", "vss")}


def compare(folder, init, setup, includes, body, nodesets, title, stored_nodes):
    """Nodes that move by more than LIMIT_MV between the two runs.

    A first run with the low shunt and no lift seeds both compared runs
    with every node, so that neither loses a stored bit on its way to the
    operating point. A run that still loses one fails the check."""
    seed = operating_point(folder / "seed", init, setup, includes, body, nodesets, title,
                           SHUNT_LOW, 0.0)
    start = [(node, f"{value:.6g}") for node, value in seed.items()]
    low = operating_point(folder / "low", init, setup, includes, body, start, title,
                          SHUNT_LOW, LIFT)
    high = operating_point(folder / "high", init, setup, includes, body, start, title,
                           SHUNT_HIGH, 0.0)
    for run, found in (("seed", seed), ("low", low), ("high", high)):
        for node, expected in stored_nodes:
            if abs(found.get(node, float("nan")) - expected) < setup["vdd"] / 4:
                continue
            raise CheckError(f"{title}, {run} run: {node} lost its stored level")
    if set(low) != set(high):
        raise CheckError(f"the two runs in {folder} hold different nodes")
    moved = [(node, low[node], high[node]) for node in sorted(low)
             if abs(low[node] - high[node]) * 1e3 > LIMIT_MV]
    return moved, len(low)


def check(cases, corner, out):
    setup = corner_setup(corner)
    init = out / "spice"
    write_spiceinit(init)
    failures = 0
    for block, state, includes, body, nodesets in cases:
        folder = out / block / state
        stored_nodes = []
        if block in ("urbal_bitcell", "urbal_array", "urbal_core"):
            stored_nodes = [(node, setup["vdd"] if value == "vdd" else 0.0)
                            for node, value in nodesets]
        moved, count = compare(folder, init, setup, includes, body, nodesets,
                               f"dc path check of {block} in {state}", stored_nodes)
        failures += len(moved)
        print(f"{block:22s} {state:6s} {len(moved):4d} undefined of {count}")
        for node, low, high in moved:
            print(f"    {node:40s} {low * 1e3:9.1f} mV {high * 1e3:9.1f} mV")
    return failures


def project_cases(out, corner, only_blocks, only_states):
    blocks, ports = macro_blocks()
    setup = corner_setup(corner)
    includes = spice_files() + [CELLS]
    cases = []
    for block in sorted(blocks):
        if only_blocks and block not in only_blocks:
            continue
        items = blocks[block]
        for state in STATES:
            if only_states and state not in only_states:
                continue
            body = block_deck(items, ports, state, includes)
            nodesets = []
            if block in ("urbal_bitcell", "urbal_array", "urbal_core"):
                names = [item["name"] for item in items]
                nodesets = bitcell_nodesets(block, names)
            cases.append((block, state, includes, body, nodesets))
    if not only_blocks or "urbal_seq" in only_blocks:
        sequence = ROOT / "build" / "seq" / "urbal_seq.sp"
        if not sequence.exists():
            raise CheckError(f"{sequence} is missing, run make seq")
        seq_includes = [CELLS, sequence]
        ports.update(subckt_ports([sequence]))
        init = out / "spice"
        write_spiceinit(init)
        found = sequencer_states(out / "urbal_seq" / "walk", init, setup, ports, seq_includes)
        for state in STATES:
            if only_states and state not in only_states:
                continue
            voltages, inputs = found[state]
            body = []
            nets = []
            for port in ports["urbal_seq"]:
                if port == "vdd":
                    nets.append("vddp")
                elif port == "vss":
                    nets.append("vss")
                elif port in inputs:
                    nets.append("vddp" if inputs[port] else "vss")
                else:
                    nets.append(port)
            body.append("xseq " + " ".join(nets) + " urbal_seq")
            nodesets = [(node, f"{value:.6g}") for node, value in voltages.items()]
            cases.append(("urbal_seq", state, seq_includes, body, nodesets))
    return cases


def netlist_case(netlist, subckt, assignments):
    path = Path(netlist)
    if not path.exists():
        raise CheckError(f"{path} is missing")
    ports = subckt_ports([path])
    if subckt.lower() not in ports:
        raise CheckError(f"{path} holds no subckt {subckt}")
    nets = []
    for port in ports[subckt.lower()]:
        level = assignments.get(port, "open")
        if level not in ("open", "vss", "vdda", "vddp"):
            raise CheckError(f"level {level} of {port} is not open, vss, vdda or vddp")
        nets.append(port if level == "open" else level)
    body = ["xdut " + " ".join(nets) + f" {subckt}"]
    return [(subckt.lower(), "given", [path.resolve()], body, [])]


def main():
    parser = argparse.ArgumentParser(description="List nodes held only by the node shunts.")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--out", default="build/dc_path")
    parser.add_argument("--block", action="append", default=[])
    parser.add_argument("--state", action="append", default=[])
    parser.add_argument("--netlist", help="check one subckt of this file instead of the macro")
    parser.add_argument("--subckt")
    parser.add_argument("--port", action="append", default=[],
                        help="PORT=LEVEL for --netlist, LEVEL one of vss, vdda, vddp, open")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    try:
        if args.netlist:
            if not args.subckt:
                raise CheckError("--netlist needs --subckt")
            assignments = dict(entry.lower().split("=", 1) for entry in args.port)
            cases = netlist_case(args.netlist, args.subckt, assignments)
        else:
            cases = project_cases(out, args.corner, set(args.block), set(args.state))
        if not cases:
            raise CheckError("nothing to check")
        failures = check(cases, args.corner, out)
    except (CheckError, OSError, subprocess.TimeoutExpired) as error:
        print(f"dc_path: {error}", file=sys.stderr)
        return 2
    print(f"undefined nodes: {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
