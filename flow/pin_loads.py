#!/usr/bin/env python3
# ============================================================================
# pin_loads.py   output loads of lasquen_ctrl from the macro schematics
# ============================================================================

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
SDC = ROOT / "flow" / "lasquen_ctrl.sdc"
TOP = "lasquen"

# ----------------------------------------------------------------------------
# Kit values, typical models
# ----------------------------------------------------------------------------
# Oxide capacitance is epsrox * eps0 / toxe with toxe from the kit's tt
# model files (sky130_fd_pr__nfet_01v8__tt.pm3.spice: 4.148 nm,
# sky130_fd_pr__pfet_01v8 tt: 4.23 nm), and the overlap is cgso + cgdo of
# the same files. The drawn W * L is taken whole, which in strong inversion
# overstates the gate by the 2 * dlc trim of a few percent.
#
#   device                   toxe     Cox          cgso = cgdo
#   sky130_fd_pr__nfet_01v8  4.148nm  8.32 fF/um2  0.245 fF/um
#   sky130_fd_pr__pfet_01v8  4.23nm   8.16 fF/um2  0.052 fF/um
EPS0_F_PER_UM = 8.854e-18
EPSROX        = 3.9
DEVICES = {
    "sky130_fd_pr__nfet_01v8": {"toxe_um": 4.148e-3, "overlap_f_per_um": 2 * 2.449068e-16},
    "sky130_fd_pr__pfet_01v8": {"toxe_um": 4.23e-3,  "overlap_f_per_um": 2 * 5.248925e-17},
}

# ----------------------------------------------------------------------------
# Wire and tag loads
# ----------------------------------------------------------------------------
# Every pin is given 200 um of minimum-width metal2 at 0.1 fF/um (plate,
# fringe and neighbours) for the route from lasquen_ctrl to the macro edge
# and on to the devices. The macro is about 275 x 223 um (lasquen_gm and
# lasquen_bank side by side). ready goes to the tag's sequencer, taken as
# four sky130_fd_sc_hd__nand2_1 inputs (2.3 fF each in the tt Liberty) over
# the same length of wire.
WIRE_F         = 200 * 0.1e-15
READY_F        = 4 * 2.315e-15 + WIRE_F
MACRO_PINS     = ("en", "tx", "code0", "code1", "code2", "code3", "dr0", "dr1", "dr2", "dr3")
PORTS          = {"en": "en", "tx": "tx", "ready": "ready",
                  **{f"code{bit}": f"code[{bit}]" for bit in range(4)},
                  **{f"dr{bit}": f"dr[{bit}]" for bit in range(4)}}
SDC_TOLERANCE_F = 0.5e-15


class LoadError(ValueError):
    """A netlist or constraint file that cannot be read."""


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _lines(text):
    """Netlist lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LoadError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuits as {name: (ports, [(instance, nodes, master, parameters)])}."""
    subcircuits, current = {}, None
    for text in texts:
        for line in _lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise LoadError(f"subcircuit {words[1]} opens inside {current}")
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif keyword == ".ends":
                if current is None:
                    raise LoadError(".ends outside a subcircuit")
                current = None
            elif current is not None and keyword.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                parameters = {}
                for word in words[1:]:
                    if "=" in word:
                        key, _, value = word.partition("=")
                        parameters[key.lower()] = value
                if len(positional) < 2:
                    raise LoadError(f"instance without nodes: {line!r}")
                subcircuits[current][1].append(
                    (words[0], positional[:-1], positional[-1], parameters))
    if current is not None:
        raise LoadError(f"subcircuit {current} has no .ends")
    return subcircuits


def _number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(u)?", text.lower())
    if not match:
        raise LoadError(f"{text!r} is not a plain number")
    return float(match.group(1))


def pin_gates(subcircuits, top, pins):
    """Every device on each top-level pin's net, as (path, master, w, l).

    A pin that reaches anything but a MOSFET gate, or no device at all, is
    refused, because its load would then need more than gate capacitance.
    """
    if top not in subcircuits:
        raise LoadError(f"no subcircuit {top}")
    found = {pin: [] for pin in pins}

    def walk(name, nets, path):
        ports, instances = subcircuits[name]
        for instance, nodes, master, parameters in instances:
            mapped = [nets.get(node, f"{path}/{node}") for node in nodes]
            if master in subcircuits:
                inner_ports = subcircuits[master][0]
                if len(inner_ports) != len(mapped):
                    raise LoadError(f"{path}/{instance} gives {len(mapped)} nodes to "
                                    f"{master}, which has {len(inner_ports)}")
                walk(master, dict(zip(inner_ports, mapped)), f"{path}/{instance}")
                continue
            for position, net in enumerate(mapped):
                if net not in found:
                    continue
                if master not in DEVICES or position != 1:
                    raise LoadError(f"pin {net} reaches node {position + 1} of "
                                    f"{path}/{instance} ({master}), not a MOSFET gate")
                for key in ("w", "l"):
                    if key not in parameters:
                        raise LoadError(f"{path}/{instance} has no {key}")
                found[net].append((f"{path}/{instance}", master, _number(parameters["w"]),
                                   _number(parameters["l"])))

    ports = subcircuits[top][0]
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise LoadError(f"{top} has no pin {', '.join(missing)}")
    walk(top, {port: port if port in pins else f"{top}/{port}" for port in ports}, top)
    empty = [pin for pin, devices in found.items() if not devices]
    if empty:
        raise LoadError(f"no device on {', '.join(empty)}")
    return found


def gate_capacitance(master, width_um, length_um):
    """Oxide plus overlap capacitance of one device's gate, in F."""
    device = DEVICES[master]
    cox = EPSROX * EPS0_F_PER_UM / device["toxe_um"]
    return width_um * length_um * cox + width_um * device["overlap_f_per_um"]


def output_loads(subcircuits):
    """Load of every output of lasquen_ctrl in F, with its gate part."""
    loads, gates = {}, {}
    for pin, devices in pin_gates(subcircuits, TOP, MACRO_PINS).items():
        gates[pin] = sum(gate_capacitance(master, w, l) for _, master, w, l in devices)
        loads[pin] = gates[pin] + WIRE_F
    loads["ready"] = READY_F
    return loads, gates


def macro_subcircuits():
    return read_subcircuits(path.read_text() for path in sorted(SPICE.glob("lasquen*.spice")))


# ----------------------------------------------------------------------------
# SDC
# ----------------------------------------------------------------------------
SET_LOAD = re.compile(r"^set_load\s+(\S+)\s+\[get_ports\s+\{?([\w\[\]]+)\}?\]\s*$")


def sdc_loads(text):
    """The SDC's set_load values in F, by port."""
    loads = {}
    for line in text.splitlines():
        if not line.strip().startswith("set_load"):
            continue
        match = SET_LOAD.match(line.strip())
        if not match:
            raise LoadError(f"set_load line not of the form set_load PF [get_ports NAME]: {line!r}")
        port = match.group(2)
        if port in loads:
            raise LoadError(f"set_load given twice for {port}")
        loads[port] = _number(match.group(1)) * 1e-12
    return loads


def sdc_differences(text, loads):
    """Sentences for every output whose SDC load differs from the calculation."""
    given = sdc_loads(text)
    differences = []
    for pin, port in PORTS.items():
        if port not in given:
            differences.append(f"the SDC sets no load on {port}")
        elif abs(given[port] - loads[pin]) > SDC_TOLERANCE_F:
            differences.append(f"the SDC loads {port} with {given[port] * 1e15:.1f} fF, "
                               f"the schematics give {loads[pin] * 1e15:.1f} fF")
    extra = sorted(set(given) - set(PORTS.values()))
    if extra:
        differences.append(f"the SDC loads ports that are not outputs: {', '.join(extra)}")
    return differences


def main(arguments):
    parser = argparse.ArgumentParser(description="output loads of lasquen_ctrl")
    parser.add_argument("--check", action="store_true",
                        help="compare with flow/lasquen_ctrl.sdc and fail on a difference")
    options = parser.parse_args(arguments)
    loads, gates = output_loads(macro_subcircuits())
    if options.check:
        differences = sdc_differences(SDC.read_text(), loads)
        for difference in differences:
            print(f"pin_loads: {difference}", file=sys.stderr)
        return 1 if differences else 0
    print(f"# {'port':<8} {'gate fF':>8} {'load fF':>8}")
    for pin, port in PORTS.items():
        gate = f"{gates[pin] * 1e15:8.1f}" if pin in gates else f"{'-':>8}"
        print(f"# {port:<8} {gate} {loads[pin] * 1e15:8.1f}")
    for pin, port in PORTS.items():
        print(f"set_load {loads[pin] * 1e12:.4f} [get_ports {{{port}}}]")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LoadError, OSError) as error:
        print(f"pin_loads: {error}", file=sys.stderr)
        sys.exit(1)
