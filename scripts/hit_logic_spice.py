#!/usr/bin/env python3
import json
import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path("scripts/map_hit_logic.ys")
BUILD = Path("build/hit_logic")  # the script writes its JSON here
OUTPUT = Path("circuits/hit_logic.spice")
COMMAND = "python3 scripts/hit_logic_spice.py"
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = ("Q", "X", "Y")
TIE_PINS = ("HI", "LO")  # a tie cell's unused output is left open


def run_yosys(script, build):
    text = os.path.expandvars(script.read_text())
    build.mkdir(parents=True, exist_ok=True)
    expanded = build / script.name
    expanded.write_text(text)

    # abc can hang under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    log = build / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(expanded)],
                            env=environment, stdout=subprocess.DEVNULL)
    if result.returncode != 0:
        sys.exit(f"yosys failed, see {log}")


def cell_pins(names):
    pins = {}
    path = Path(os.environ["PDK_ROOT"]) / CELL_SPICE
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in names:
            pins[fields[1]] = fields[2:]
    missing = set(names) - set(pins)
    if missing:
        sys.exit(f"cells not in the kit's SPICE: {sorted(missing)}")
    return pins


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            if net["hide_name"]:
                names[bit] = f"net{bit}"
            else:
                names[bit] = name if len(net["bits"]) == 1 else f"{name}_{index}"
    return names


def write_spice(netlist, top, output):
    module = netlist["modules"][top]
    names = net_names(module)
    cells = module["cells"].values()
    pins = cell_pins({cell["type"] for cell in cells})

    def output_net(cell):
        for pin in OUTPUT_PINS:
            if pin in cell["connections"]:
                return names[cell["connections"][pin][0]]
        return ""

    ports = [names[module["ports"][port]["bits"][0]] for port in module["ports"]]
    lines = [f"* Generated from rtl/{top}.sv by `{COMMAND}`; do not edit.",
             "",
             f".subckt {top} {' '.join(ports)} VDD VSS"]
    for number, cell in enumerate(sorted(cells, key=lambda c: (c["type"], output_net(c))), 1):
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bit = cell["connections"][pin][0]
                if not isinstance(bit, int):
                    sys.exit(f"constant on {cell['type']}.{pin}: map it to a tie cell")
                nodes.append(names[bit])
            elif pin in TIE_PINS:
                nodes.append(f"open{number}")
            else:
                sys.exit(f"{cell['type']}.{pin} is not connected")
        lines.append(f"x{number} {' '.join(nodes)} {cell['type']}")
    lines += [f".ends {top}", ""]
    output.write_text("\n".join(lines))


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    output = Path(sys.argv[sys.argv.index("--out") + 1]) if "--out" in sys.argv else OUTPUT
    run_yosys(SCRIPT, BUILD)
    netlist = json.loads((BUILD / "hit_logic.json").read_text())
    write_spice(netlist, "hit_logic", output)


if __name__ == "__main__":
    main()
