"""Chain testbench"""

import os
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHAIN = ROOT / "chain" / "bb_chain.spice"
SCHEMATICS = ROOT / "build" / "sch"
DECODER = ROOT / "rtl" / "bb_ctrl.sv"

# LNA output resistance per side, digital driver resistance, ADC load per side
SOURCE_OHMS = 50
PIN_OHMS = 1000
LOAD_FARADS = 2e-12
IREF_AMPS = 10e-6
GAINS_DB = (0, 6, 12, 18, 24)
TT_CODE = 13
# The offset loop's enable, high (closed) in every bench unless it says otherwise
LOOP_PIN = "dcoc_en"

# Register strobes: reset_n released, then each load strobe set after its gain code and held high
RELEASE_SECONDS = 20e-9
LOAD_DELAY = 100e-9
LOAD_SECONDS = 50e-9

# Direct iteration from the nodesets, then ngspice's transient operating point if that fails
FROM_NODESETS = "optran 1 0 0 50n 20u 0"
# Transient operating points from zero, tried in turn, since one step size can stall where another passes
FROM_ZERO = ("0 0 0 50n 20u 0", "0 0 0 10n 10u 0", "0 0 0 100n 10u 0")


def stdcells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's standard cells can't be found")
    path = pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    return path


def bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> index) & 1 for index in reversed(range(width))]


def trim_names():
    """Trim pins of bb_chain, most significant bit first."""
    return [f"trim{block}_{index}" for block in (1, 2) for index in (4, 3, 2, 1, 0)]


def pin_names():
    """Digital pins of bb_chain, most significant bit first."""
    return ["gain2", "gain1", "gain0", "load", "reset_n"] + trim_names() + [LOOP_PIN]


def static_names():
    """Digital pins of the chain without its register, most significant bit first."""
    return list(CONTROL_PINS) + trim_names() + [LOOP_PIN]


def driven(names, levels):
    """Each named pin held at 0 or vdd through its driver resistance."""
    if len(names) != len(levels):
        raise ValueError(f"{len(names)} pins and {len(levels)} levels")
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v{name} d{name} 0 {{{level}*vdd}}")
        lines.append(f"r{name} d{name} {name} {PIN_OHMS}")
    return "\n".join(lines)


# The PGA's control nets in the chain, in the decoder's output order (sel[4:0], cc[2:0], lead[1:0])
CONTROL_PINS = ("sel4", "sel3", "sel2", "sel1", "sel0", "cc2", "cc1", "cc0", "lead1", "lead0")
# One case of the decode table, as rtl/bb_ctrl.sv writes it
CASE = re.compile(r"(?m)^\s*(?:3'd(\d)|(default))\s*:\s*begin\s+next_sel\s*=\s*5'b([01]{5})\s*;\s*"
                  r"next_cc\s*=\s*3'b([01]{3})\s*;\s*next_lead\s*=\s*2'b([01]{2})\s*;\s*end\b")
# Any case item's label, which CASE must then read in full
LABEL = re.compile(r"(?m)^\s*(?:\d*'[sS]?[bdhBDH][0-9a-fA-F_xXzZ?]+|\d+|default)\s*:")
# The chain with its register taken out, which the static benches simulate
DIRECT = "bb_chain_direct"


def decoded(gain, text=None):
    """Levels of CONTROL_PINS for a gain code, as the decoder's RTL gives them."""
    text = DECODER.read_text() if text is None else text
    if isinstance(gain, bool) or not isinstance(gain, int) or gain not in range(8):
        raise ValueError(f"gain code {gain!r} is not 0 to 7")
    cases = {}
    for match in CASE.finditer(text):
        key = int(match[1]) if match[1] else "default"
        if key in cases:
            raise ValueError(f"the decoder lists gain code {key} twice")
        cases[key] = [int(bit) for bit in match[3] + match[4] + match[5]]

    # Refuse a table with an item that CASE does not read, which would fall to the default silently
    labels = len(LABEL.findall(text))
    if labels != len(cases):
        raise ValueError(f"the decoder's case table has {labels} items, of which {len(cases)} are in the form read here")
    levels = cases.get(gain, cases.get("default"))
    if levels is None:
        raise ValueError(f"the decoder has no case for gain code {gain} and no default")
    return levels


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise ValueError(f"the netlist has no .subckt {name}")
    return match[0].replace("\n+", " ")


def xschem_lines(text):
    """An xschem netlist's lines with its top cell's .subckt and .ends restored, continuations joined, comments and .end dropped.

    xschem comments out its top cell's .subckt and .ends lines."""
    lines = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() in ("**.subckt", "**.ends"):
            line = line[2:]
        elif not words or words[0].startswith("*") or words[0].lower() == ".end":
            continue
        lines.append(line)
    return lines


def schematic_subcircuits(cells, folder, schematics=SCHEMATICS):
    """The blocks' xschem netlists as one file of subcircuits, each subcircuit defined once.

    xschem writes a child cell into every netlist that uses it, so a child met twice must read
    the same both times."""
    definitions = {}
    for cell in cells:
        path = pathlib.Path(schematics) / f"{cell}.spice"
        if not path.is_file():
            raise ValueError(f"{path} is missing; run make netlists")
        text = "\n".join(xschem_lines(path.read_text()))
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            raise ValueError(f"{path} holds no top cell {cell}")
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*", text):
            name, body = match[1].lower(), re.sub(r"(?im)^\.ends\b.*$", ".ends", match[0])
            if definitions.setdefault(name, body) != body:
                raise ValueError(f"{path} defines {name} unlike a netlist before it")
    target = pathlib.Path(folder) / "schematic_cells.spice"
    target.write_text("* " + " ".join(cells) + " from their schematic netlists\n" + "\n\n".join(definitions.values()) + "\n")
    return target


def direct_text(name=DIRECT, text=None):
    """bb_chain with its register taken out and the PGA's control nets as pins, and its digital pins."""
    lines = subcircuit(CHAIN.read_text() if text is None else text, "bb_chain").split("\n")
    ports = lines[0].split()[2:]
    if ports[:7] != ["vdd", "vss", "inp", "inn", "outp", "outn", "iref"]:
        raise ValueError(f"bb_chain's ports begin {' '.join(ports[:7])}, not vdd vss inp inn outp outn iref")

    # Find the register and the nets that it drives
    decoders = [line for line in lines if line.split() and line.split()[-1].lower() == "bb_ctrl"]
    if len(decoders) != 1:
        raise ValueError(f"bb_chain holds {len(decoders)} instances of bb_ctrl, not one")
    nodes = decoders[0].split()[1:-1]
    inputs = [node for node in nodes if node in ports and node not in ("vdd", "vss")]
    outputs = [node for node in nodes if node not in ports]
    if tuple(outputs) != CONTROL_PINS:
        raise ValueError(f"bb_ctrl drives {' '.join(outputs)} in bb_chain, not {' '.join(CONTROL_PINS)}")

    # Put the control nets where the gain pins were
    pins = []
    for port in ports:
        if port == inputs[0]:
            pins += outputs
        elif port not in inputs:
            pins.append(port)

    # Drop the register and its label
    index = lines.index(decoders[0])
    body = [line for number, line in enumerate(lines[1:-1], 1)
            if number != index and not (number == index - 1 and line.startswith("*"))]
    text = f"* bb_chain without its register\n.subckt {name} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ends {name}\n"
    return text, pins[7:]


def without_decoder(folder, name=DIRECT, text=None):
    """bb_chain with its register taken out and the PGA's control nets as pins, as a file, and its digital pins."""
    text, pins = direct_text(name, text)
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path, pins


def static_pins(gain, trim1, trim2, loop=1):
    """The PGA's control nets at the RTL's decode of gain, the trim pins and dcoc_en, each held through its driver resistance.

    A flip-flop's state is not defined by a DC operating point, so the static benches leave the
    register out (DIRECT) and hold the levels that it would load."""
    return driven(static_names(), static_levels(gain, trim1, trim2, loop))


def switched_pins(before, after, at, edge_seconds=1e-9):
    """The chain's static pins (without its register) held at the levels of one static_levels() and moved to another's at time at."""
    names = static_names()
    if len(before) != len(names) or len(after) != len(names):
        raise ValueError(f"{len(names)} pins, levels given for {len(before)} and {len(after)}")
    lines = []
    for name, first, second in zip(names, before, after):
        if first == second:
            lines.append(f"v{name} d{name} 0 {{{first}*vdd}}")
        else:
            lines.append(f"v{name} d{name} 0 pwl(0 {{{first}*vdd}} {at:.6e} {{{first}*vdd}} {at + edge_seconds:.6e} {{{second}*vdd}})")
        lines.append(f"r{name} d{name} {name} {PIN_OHMS}")
    return "\n".join(lines)


def static_levels(gain, trim1, trim2, loop=1):
    """Levels of static_names() for a gain code, the trim codes and dcoc_en."""
    if loop not in (0, 1):
        raise ValueError(f"dcoc_en level {loop!r} is not 0 or 1")
    return decoded(gain) + bits(trim1, 5) + bits(trim2, 5) + [loop]


def register_pins(strobes, stop, edge_seconds=1e-9):
    """reset_n asserted from the start and released at RELEASE_SECONDS, then one load strobe of LOAD_SECONDS at each time of strobes."""
    release = f"0 0 {RELEASE_SECONDS:.6e} 0 {RELEASE_SECONDS + edge_seconds:.6e} {{vdd}}"
    points = ["0 0"]
    free = RELEASE_SECONDS + edge_seconds
    for start in strobes:
        if start <= free:
            raise ValueError(f"a load strobe at {start:g} s overlaps reset or the strobe before it")
        free = start + LOAD_SECONDS + edge_seconds
        if free > stop:
            raise ValueError(f"a load strobe at {start:g} s ends after the run's {stop:g} s")
        points += [f"{start:.6e} 0", f"{start + edge_seconds:.6e} {{vdd}}",
                   f"{start + LOAD_SECONDS:.6e} {{vdd}}", f"{free:.6e} 0"]
    return "\n".join([
        f"vreset_n dreset_n 0 pwl({release})",
        f"rreset_n dreset_n reset_n {PIN_OHMS}",
        f"vload dload 0 pwl({' '.join(points)})",
        f"rload dload load {PIN_OHMS}",
    ])


def stepped_gain(trim1, trim2, codes, step_seconds, edge_seconds=1e-9):
    """Gain pins stepping through codes every step_seconds, each code loaded by a strobe LOAD_DELAY after it is set,
    after a reset at the start, all with real edges; trim pins static."""
    lines = []
    for position, name in enumerate(["gain2", "gain1", "gain0"]):
        points = []
        for index, code in enumerate(codes):
            level = bits(code, 3)[position]
            start = index * step_seconds
            points.append(f"{start + (edge_seconds if index else 0):.6e} {{{level}*vdd}}")
            if index + 1 < len(codes):
                points.append(f"{(index + 1) * step_seconds:.6e} {{{level}*vdd}}")
        lines.append(f"v{name} d{name} 0 pwl({' '.join(points)})")
        lines.append(f"r{name} d{name} {name} {PIN_OHMS}")
    strobes = [index * step_seconds + LOAD_DELAY for index in range(len(codes))]
    lines.append(register_pins(strobes, step_seconds * len(codes), edge_seconds))
    lines.append(driven(trim_names() + [LOOP_PIN], bits(trim1, 5) + bits(trim2, 5) + [1]))
    return "\n".join(lines)


def without_loop(text=None):
    """bb_chain's netlist with the offset loop's integrator taken out, so that Rc's far ends float."""
    text = CHAIN.read_text() if text is None else text
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[-1].lower() == "bb_dcoc"]
    if len(found) != 1:
        raise ValueError(f"bb_chain holds {len(found)} instances of bb_dcoc, not one")
    index = found[0]
    dropped = {index, index - 1} if lines[index - 1].startswith("*") else {index}
    return "\n".join(line for number, line in enumerate(lines) if number not in dropped)


def chain(pins, source="vsig sig 0 dc 0 ac 1", supply="vdd vdd 0 {vdd}", iref=None, top=DIRECT, includes=(), ports=None,
          chain_text=None):
    """The chain with its supply, reference current, differential source and ADC loads.

    The default top is the chain without its register, whose pins static_pins drives, and
    bb_chain is the whole chain with its register, whose pins stepped_gain drives. Another
    top comes from includes, with its digital pins in ports (by default those of DIRECT).
    chain_text replaces bb_chain's netlist for the DIRECT top."""
    iref = iref or f"iref vdd iref {IREF_AMPS}"
    library = (stdcells(), CHAIN) if top == "bb_chain" else ()
    ports = ports or (pin_names() if top == "bb_chain" else static_names())
    definition = direct_text(text=chain_text)[0] if top == DIRECT else ""
    more = "".join(f".include {path}\n" for path in (*library, *includes))
    return f"""
{more}
{definition}
* supply and reference
{supply}
{iref}

* differential source around vdd/2, through the LNA's output resistance
{source}
vcmin cmin 0 {{vdd/2}}
einp sp cmin sig 0 0.5
einn sn cmin sig 0 -0.5
rsp sp inp {SOURCE_OHMS} noisy=0
rsn sn inn {SOURCE_OHMS} noisy=0

* digital pins
{pins}

* ADC load
cloadp outp 0 {LOAD_FARADS}
cloadn outn 0 {LOAD_FARADS}

xdut vdd 0 inp inn outp outn iref {' '.join(ports)} {top}
"""


# Nodes that the chain's AC benches read
AC_NODES = ("inp", "inn", "xdut.bq1p", "xdut.bq1n", "xdut.pgap", "xdut.pgan", "outp", "outn")


def ac_analysis(circuit, name, points=40, start=1e5, stop=4e7, from_nodesets=True):
    """An AC run of a circuit that holds the nodes of AC_NODES."""
    saved = " ".join(f"v({node})" for node in AC_NODES)
    return circuit + f"""
.control
set num_threads=1
{FROM_NODESETS if from_nodesets else ""}
ac dec {points} {start:g} {stop:g}
write {name}.raw {saved}
.endc
"""


def ac_body(gain, trim1, trim2, name, points=40, start=1e5, stop=4e7, includes=()):
    """A chain AC run at one gain and one pair of trim codes."""
    return ac_analysis(chain(static_pins(gain, trim1, trim2), includes=includes), name, points, start, stop, bool(includes))


def responses(raw):
    """BQ1, BQ2 and chain responses of an AC run, each differential out over differential in."""
    plot = raw.plot("AC")
    frequency = plot.vector("frequency").real

    def difference(positive, negative):
        return plot.vector(f"v({positive})") - plot.vector(f"v({negative})")

    source = difference("inp", "inn")
    first = difference("xdut.bq1p", "xdut.bq1n")
    # BQ2's input is crossed in the chain
    middle = difference("xdut.pgan", "xdut.pgap")
    output = difference("outp", "outn")
    return {"frequency": frequency, "bq1": first / source, "pga": middle / first, "bq2": output / middle, "chain": output / source}


def noise_body(gain, trim1, trim2, name, start=1e5, stop=1e7, points=10, includes=(), chain_text=None):
    """A chain .noise run, input-referred to the differential source."""
    return chain(static_pins(gain, trim1, trim2), includes=includes, chain_text=chain_text) + f"""
.control
set num_threads=1
{FROM_NODESETS if includes else ""}
noise v(outp,outn) vsig dec {points} {start:g} {stop:g}
setplot noise1
write {name}.raw inoise_spectrum onoise_spectrum
.endc
"""


def tran_body(pins, source, name, stop, step, nodes, supply="vdd vdd 0 {vdd}", iref=None, uic=False, includes=(), top=DIRECT):
    """A chain transient, written on an even grid of step so that a coherent DFT reads it as it is."""
    saved = " ".join(f"v({node})" for node in nodes)
    return chain(pins, source=source, supply=supply, iref=iref, top=top, includes=includes) + f"""
.control
set num_threads=1
{FROM_NODESETS if includes else ""}
tran {step:g} {stop:g} 0 {step:g}{' uic' if uic else ''}
linearize {saved}
write {name}.raw {saved}
.endc
"""


def two_tone(first, second, amplitude, second_amplitude=None):
    second_amplitude = amplitude if second_amplitude is None else second_amplitude
    return f"vsig sig mid dc 0 sin(0 {amplitude:g} {first:g})\nvsig2 mid 0 dc 0 sin(0 {second_amplitude:g} {second:g})"


def one_tone(frequency, amplitude):
    return f"vsig sig 0 dc 0 sin(0 {amplitude:g} {frequency:g})"


def nodesets(folder, gain=0, trim1=TT_CODE, trim2=TT_CODE, circuit=None, label=None):
    """The chain's operating point as .nodeset lines in a file.

    ngspice's gmin and source stepping never converge on the biquads, so this first run takes
    ngspice's transient operating point from zero. Every later run of a bench includes the
    file and turns direct iteration back on (FROM_NODESETS), which then converges in a few
    steps; each run still solves its own operating point."""
    from . import ngspice, raw

    label = label or f"gain{gain}"
    circuit = circuit or chain(static_pins(gain, trim1, trim2))
    name = f"operating_point_{label}"
    failures = []
    for steps in FROM_ZERO:
        body = circuit + f"""
.control
set num_threads=1
optran {steps}
op
write {name}.raw all
.endc
"""
        try:
            plot = raw.read(ngspice.run(body, folder, name, minutes=3)).plot("operating")
            break
        except ngspice.SimulationError as error:
            print(f"{name} with optran {steps}: {error}", flush=True)
            failures.append(str(error))
    else:
        raise ngspice.SimulationError(f"no operating point for {label}: {'; '.join(failures)}")
    # Keep the devices' own inner nodes too, without which Newton does not converge
    lines = [f".nodeset {node}={plot.vector(node)[0].real:.9g}" for node in plot.variables if node.startswith("v(")]
    if len(lines) < 100:
        raise RuntimeError(f"the operating point holds only {len(lines)} node voltages")
    path = pathlib.Path(folder) / f"nodesets_{label}.spice"
    path.write_text("* chain operating point, written by pewbb.testbench.nodesets\n" + "\n".join(lines) + "\n")
    return path


def simulate(body, folder, name, minutes=3, again=25):
    """ngspice.run from the nodesets, and once more from zero if that fails or runs past minutes.

    Newton from nodesets taken at another gain can fail, and ngspice's transient fallback from
    that failed state can then take minutes before it fails too."""
    from . import ngspice

    if FROM_NODESETS not in body:
        return ngspice.run(body, folder, name, again)
    try:
        return ngspice.run(body, folder, name, minutes)
    except ngspice.SimulationError as error:
        print(f"{name}: {error}; running again from zero", flush=True)
        return ngspice.run(body.replace(FROM_NODESETS, f"optran {FROM_ZERO[0]}"), folder, name, again)
