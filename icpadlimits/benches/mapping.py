"""Yosys maps a ring of our pad cells and OpenSTA times it."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from .. import CharacterisationError
from ..spice import bench_command, kit
from . import reference

PROBLEM = re.compile(r"warning|error", re.I)
SUPPLIES = ("vss", "vdd", "iovss", "iovdd")
WIDTH = 4
PERIOD_NS = 20
LOAD_PF = 5
MARK = "mapping path"


def library_cells(path):
    return reference.cell_names(reference.read(path))


def instance_name(cell):
    return cell.removeprefix("sg13g2_IOPad").lower()


def ring_paths(cells):
    paths = []
    for cell in cells:
        name = instance_name(cell)
        paths.append((name, cell, "pad", f"{name}_pad", "to"))
        if "p2c" in kit.ports(cell):
            paths.append((name, cell, "p2c", f"{name}_pad", "from"))
    return paths


def ring_verilog(cells):
    if not cells:
        raise CharacterisationError("the library holds no pad cell")
    if len(set(cells)) != len(cells):
        raise CharacterisationError("the library holds a cell twice")
    ports, wires, instances, feedback = ["input wire clk_pad", "input wire a_pad"], [], [], ["a_pad"]
    bit = 0
    for cell in cells:
        name = instance_name(cell)
        connections = []
        for port in kit.ports(cell):
            if port in SUPPLIES:
                continue
            if port == "pad":
                ports.append(f"{'inout' if 'p2c' in kit.ports(cell) else 'output'} wire {name}_pad")
                connections.append(f".pad({name}_pad)")
            elif port == "p2c":
                wires.append(f"  wire {name}_p2c;")
                feedback.append(f"{name}_p2c")
                connections.append(f".p2c({name}_p2c)")
            else:
                # Take counter bits from the top down, so that the top bit and the whole counter stay in the design.
                connections.append(f".{port}(count[{WIDTH - 1 - bit % WIDTH}])")
                bit += 1
        instances.append(f"  {cell} {name} ({', '.join(connections)});")
    # Module text
    lines = [f"// The pad ring of the mapping check, a counter between one instance of each of {len(cells)} pad cells.",
             "module ring (", ",\n".join(f"  {port}" for port in ports), ");",
             f"  reg [{WIDTH - 1}:0] count;", *wires,
             f"  always @(posedge clk_pad) count <= count + {{{WIDTH - 1}'b0, {' ^ '.join(feedback)}}};",
             *instances, "endmodule"]
    return "\n".join(lines) + "\n"


def scan(tool, text):
    return [f"{tool}: {line.strip()}" for line in text.splitlines() if PROBLEM.search(line)]


def run_tool(name, arguments, folder):
    path = shutil.which(name)
    if not path:
        raise CharacterisationError(f"{name} is not on PATH")
    done = subprocess.run([path, *arguments], cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    Path(folder, f"{name}.log").write_text(done.stdout)
    if done.returncode != 0:
        first = next(iter(scan(name, done.stdout)), f"{name}: no message")
        raise CharacterisationError(f"{name} exits with code {done.returncode} in {folder} ({first})")
    return done.stdout


def yosys_script(library, stdcells):
    return "\n".join([f'read_liberty -lib "{library}"', f'read_liberty -lib "{stdcells}"', "read_verilog ring.v",
                      "synth -top ring", f'dfflibmap -liberty "{stdcells}"', f'abc -liberty "{stdcells}"', "opt_clean",
                      "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO", "write_verilog -noattr ring_mapped.v"]) + "\n"


def sta_script(library, stdcells, cells):
    outputs = " ".join(f"{instance_name(cell)}_pad" for cell in cells)
    inputs = " ".join(["a_pad", *(f"{instance_name(cell)}_pad" for cell in cells if "p2c" in kit.ports(cell))])
    lines = [f"read_liberty {{{library}}}", f"read_liberty {{{stdcells}}}", "read_verilog ring_mapped.v", "link_design ring",
             f"create_clock -name clk -period {PERIOD_NS} [get_ports clk_pad]", f"set_load {LOAD_PF} [get_ports {{{outputs}}}]",
             f"set_output_delay 0 -clock clk [get_ports {{{outputs}}}]", f"set_input_delay 0 -clock clk [get_ports {{{inputs}}}]"]
    for _, _, _, port, direction in ring_paths(cells):
        lines += [f'puts "{MARK} {direction} {port}"', f"report_checks -{direction} [get_ports {port}] -digits 3"]
    return "\n".join(lines) + "\n"


def reports(output):
    found, key = {}, None
    for line in output.splitlines():
        if line.startswith(MARK + " "):
            direction, port = line[len(MARK) + 1:].split()
            key = (direction, port)
            found[key] = []
        elif key:
            found[key].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def map_library(library, stdcells, folder):
    library, stdcells, folder = Path(library).resolve(), Path(stdcells).resolve(), Path(folder)
    cells = library_cells(library)
    if not cells:
        raise CharacterisationError(f"{library} holds no pad cell")
    ring = ring_verilog(cells)
    # Ring and scripts
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring.v").write_text(ring)
    (folder / "ring.ys").write_text(yosys_script(library, stdcells))
    (folder / "ring.tcl").write_text(sta_script(library, stdcells, cells))

    # Mapping
    mapped = folder / "ring_mapped.v"
    # Remove the netlist of an earlier run first, so that a Yosys run that writes none is seen.
    mapped.unlink(missing_ok=True)
    problems = scan("yosys", run_tool("yosys", ["-q", "-s", "ring.ys"], folder))
    if not mapped.is_file():
        raise CharacterisationError(f"Yosys wrote no mapped netlist {mapped}")

    # Surviving instances
    netlist = mapped.read_text()
    for cell in cells:
        if not re.search(rf"^\s*{cell}\s+{instance_name(cell)}\s*\(", netlist, re.M):
            problems.append(f"the mapped netlist has lost {instance_name(cell)} ({cell})")

    # Timing
    output = run_tool("sta", ["-no_init", "-no_splash", "-exit", "ring.tcl"], folder)
    problems += scan("sta", output)
    found = reports(output)
    for name, cell, pin, port, direction in ring_paths(cells):
        text = found.get((direction, port), "")
        if text.count("slack (MET)") != 1:
            problems.append(f"OpenSTA reports no met path {direction} {port}")
        elif not re.search(rf"\s{name}/{pin} \({cell}\)", text):
            problems.append(f"the path {direction} {port} does not pass {name}/{pin}")
    return problems


def bench(corners, build, folder):
    problems = []
    for corner in corners:
        library = Path(build, "lib", f"sg13g2_io_pads_{corner.name}.lib")
        stdcells = kit.stdcell_liberty(kit.nearest_stdcell_table(corner))
        place = Path(folder, corner.name) if len(corners) > 1 else Path(folder)
        found = map_library(library, stdcells, place)
        problems += [f"{corner.name}: {problem}" for problem in found] if len(corners) > 1 else found
    return [f"* {problem}" for problem in problems] + [f"mapping_passes = {int(not problems)}"]


def main(argv=None):
    found = bench_command.parser("mapping")
    found.add_argument("--corners", nargs="+", help="map the library of each of these corners in one run")
    args = found.parse_args(argv)
    names = args.corners or ([args.corner] if args.corner else [])
    # Map only the named corner's library, because signoff runs the bench once a corner.
    if args.corners and args.corner in args.corners:
        names = [args.corner]
    args.corner = " ".join(names) or None
    return bench_command.finish("mapping", args, lambda args: bench([kit.corner(name) for name in names], args.build, args.folder))


if __name__ == "__main__":
    sys.exit(main())
