# ----------------------------------------------------------------------------
# netlist.py   flip-flops and their clock sources in a netlist
# ----------------------------------------------------------------------------

import re
from pathlib import Path

from benches.lib.kit import kit_path

KIT_VERILOG = kit_path("libs.ref", "sg13g2_stdcell", "verilog", "sg13g2_stdcell.v")

FLIP_FLOP   = re.compile(r"sg13g2_s?df\w*")
PASS_CELL   = re.compile(r"sg13g2_(buf|inv|dlygate4sd\d)_\w+")
CLOCK_GATE  = "sg13g2_lgcp_1"
CLOCK_PIN   = "CLK"

FREE_RUNNING = "ref_ck"
DIVIDED      = "div16"


class NetlistError(Exception):
    """A netlist that cannot be read, or a clock that cannot be traced."""


# ----------------------------------------------------------------------------
# Cell pins
# ----------------------------------------------------------------------------

def cell_outputs(path=KIT_VERILOG):
    """Output pins of every kit cell, from the kit's Verilog models."""
    if path is None:
        raise NetlistError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the kit's cell models {path} are missing")
    outputs = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule",
                                 path.read_text(), re.M | re.S):
        pins = []
        for declared in re.findall(r"^\s*output\s+([^;]+);", body, re.M):
            pins += [pin.strip() for pin in declared.split(",")]
        outputs[name] = pins
    if not outputs:
        raise NetlistError(f"no cell model in {path}")
    return outputs


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
# A flat structural netlist as the flow writes it: port and wire
# declarations, assigns and cell instances with named pins. An escaped
# name keeps its backslash, so that it never equals a bus bit.

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}.,;:=#]")


class Netlist:
    """Ports, instances and assigns of the one module in TEXT."""

    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
        text = re.sub(r"//[^\n]*", " ", text)
        self.tokens = TOKEN.findall(text)
        self.position = 0
        self.name = None
        self.ports = {}           # port bit -> direction
        self.instances = []       # (cell, instance, {pin: net})
        self.assigns = {}         # net -> net or constant
        self.read()

    # ------------------------------------------------------------------------
    # Tokens
    # ------------------------------------------------------------------------

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("the netlist ends inside a statement")
        if expected is not None and token != expected:
            raise NetlistError(f"'{expected}' expected, '{token}' found")
        self.position += 1
        return token

    def net(self):
        """One net: a name with an optional bit, a constant, or None for '.PIN()'."""
        token = self.take()
        if token == ")":
            self.position -= 1
            return None
        if token == "{":
            raise NetlistError("a concatenation on a cell pin is not read")
        if "'" in token:
            return token
        if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", token):
            raise NetlistError(f"'{token}' is not a net")
        if self.peek() == "[":
            self.take("[")
            bit = self.take()
            self.take("]")
            token = f"{token}[{bit}]"
        return token

    # ------------------------------------------------------------------------
    # Statements
    # ------------------------------------------------------------------------

    def read(self):
        if self.take() != "module":
            raise NetlistError("the netlist does not start with a module")
        self.name = self.take()
        while self.take() != ";":
            pass
        while True:
            token = self.peek()
            if token is None:
                raise NetlistError("the module has no endmodule")
            if token == "endmodule":
                self.take()
                break
            if token in ("input", "output", "inout"):
                self.declaration()
            elif token == "wire":
                self.skip_statement()
            elif token == "assign":
                self.assign()
            else:
                self.instance()
        if self.peek() is not None:
            raise NetlistError("more than one module; a flat netlist is expected")

    def skip_statement(self):
        while self.take() != ";":
            pass

    def declaration(self):
        direction = self.take()
        bits = None
        if self.peek() == "[":
            self.take("[")
            high = int(self.take())
            self.take(":")
            low = int(self.take())
            self.take("]")
            bits = range(min(high, low), max(high, low) + 1)
        while True:
            name = self.take()
            for bit in (bits if bits is not None else [None]):
                self.ports[name if bit is None else f"{name}[{bit}]"] = direction
            if self.take() == ";":
                break

    def assign(self):
        self.take("assign")
        target = self.net()
        self.take("=")
        source = self.net()
        self.take(";")
        if target in self.assigns:
            raise NetlistError(f"{target} is assigned twice")
        self.assigns[target] = source

    def instance(self):
        cell = self.take()
        name = self.take()
        if not re.fullmatch(r"[A-Za-z_][\w$]*", cell):
            raise NetlistError(f"'{cell}' is not a cell name")
        pins = {}
        self.take("(")
        while self.peek() != ")":
            self.take(".")
            pin = self.take()
            self.take("(")
            pins[pin] = self.net()
            self.take(")")
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        self.instances.append((cell, name, pins))


# ----------------------------------------------------------------------------
# Clock tracing
# ----------------------------------------------------------------------------

def drivers(netlist, outputs):
    """Each driven net's driver: ('port', name), ('assign', net) or ('cell', index)."""
    found = {}

    def drive(net, driver):
        if net in found:
            raise NetlistError(f"{net} has two drivers")
        found[net] = driver

    for port, direction in netlist.ports.items():
        if direction == "input":
            drive(port, ("port", port))
    for target, source in netlist.assigns.items():
        drive(target, ("assign", source))
    for index, (cell, name, pins) in enumerate(netlist.instances):
        if cell not in outputs:
            raise NetlistError(f"{name} is a {cell}, which the kit does not have")
        for pin in outputs[cell]:
            if pins.get(pin) is not None:
                drive(pins[pin], ("cell", index))
    return found


def clock_source(netlist, found, net):
    """Where NET comes from through buffers and inverters.

    Returns ('port', name) or ('gate', instance). Any other driver fails,
    because a clock from logic would hide from both budgets.
    """
    seen = set()
    while True:
        if net in seen:
            raise NetlistError(f"the clock path through {net} is a loop")
        seen.add(net)
        driver = found.get(net)
        if driver is None:
            raise NetlistError(f"clock net {net} has no driver")
        kind, what = driver
        if kind == "port":
            return driver
        if kind == "assign":
            net = what
            continue
        cell, name, pins = netlist.instances[what]
        if cell == CLOCK_GATE:
            return ("gate", name)
        if PASS_CELL.fullmatch(cell):
            net = pins.get("A")
            if net is None:
                raise NetlistError(f"{name} in a clock path has no input")
            continue
        raise NetlistError(f"clock net {net} is driven by {cell} {name}")


def clock_census(text, outputs=None):
    """Flip-flop counts of the netlist TEXT by clock source.

    A flip-flop is free-running when its clock traces to the ref_ck port
    with no clock gate on the way, whatever its edge; one on the div16 port
    is divided, and one behind sg13g2_lgcp_1 is gated.
    """
    netlist = Netlist(text)
    outputs = outputs if outputs is not None else cell_outputs()
    found = drivers(netlist, outputs)
    census = {"flip_flops": 0, "free_running": 0, "gated": 0, "divided": 0}
    for cell, name, pins in netlist.instances:
        if not FLIP_FLOP.fullmatch(cell):
            continue
        clock = pins.get(CLOCK_PIN)
        if clock is None:
            raise NetlistError(f"flip-flop {name} has no clock")
        kind, source = clock_source(netlist, found, clock)
        census["flip_flops"] += 1
        if kind == "gate":
            census["gated"] += 1
        elif source == FREE_RUNNING:
            census["free_running"] += 1
        elif source == DIVIDED:
            census["divided"] += 1
        else:
            raise NetlistError(f"flip-flop {name} is clocked from port {source}")
    if census["flip_flops"] == 0:
        raise NetlistError("the netlist has no flip-flop")
    return census
