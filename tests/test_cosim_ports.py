"""Port widths of the d_cosim wrappers: ngspice's Icarus shim holds each port in one 32-bit word."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
WRAPPERS = sorted((ROOT / "benches").glob("*_cosim.sv"))
WIDEST_BITS = 32

MODULE = re.compile(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
PORT = re.compile(r"(input|output|inout)\s+(?:(?:logic|wire|reg|bit)\s+)?(?:signed\s+)?"
                  r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)")
NAME = re.compile(r"\w+")


class PortError(Exception):
    pass


def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))


def ports(text):
    """{module: [(name, direction, width)]} of every module in a SystemVerilog file, ANSI headers only."""
    text = strip_comments(text)
    modules = {}
    for match in MODULE.finditer(text):
        name, header = match.group(1), match.group(2)
        if name in modules:
            raise PortError(f"module {name} given twice")
        declared = []
        direction = width = None
        for item in header.split(","):
            item = item.strip()
            port = PORT.fullmatch(item)
            if port:
                direction, high, low, port_name = port.groups()
                width = abs(int(high) - int(low)) + 1 if high is not None else 1
            elif NAME.fullmatch(item) and direction is not None:
                port_name = item   # a further name under the same declaration
            else:
                raise PortError(f"module {name}: unparsed port {item!r}")
            declared.append((port_name, direction, width))
        if not declared:
            raise PortError(f"module {name} has no ports")
        modules[name] = declared
    if not modules:
        raise PortError("no module with an ANSI port list")
    if text.count("endmodule") != len(modules):
        raise PortError(f"{text.count('endmodule')} endmodule lines for {len(modules)} modules read")
    return modules


def wide_ports(modules):
    """'module.port (N bits)' of every port wider than WIDEST_BITS."""
    return [f"{module}.{name} ({width} bits)" for module, declared in modules.items()
            for name, _, width in declared if width > WIDEST_BITS]


def test_wrappers_exist():
    assert WRAPPERS, "no benches/*_cosim.sv"


@pytest.mark.parametrize("wrapper", WRAPPERS, ids=lambda path: path.name)
def test_wrapper_ports_fit_in_32_bits(wrapper):
    modules = ports(wrapper.read_text())
    assert wide_ports(modules) == []


def test_logic_wrapper_carries_every_output():
    modules = ports((ROOT / "benches" / "zw_logic_cosim.sv").read_text())
    declared = modules["zw_logic_cosim"]
    assert [(name, direction) for name, direction, _ in declared] == [
        ("in", "input"), ("search", "output"), ("averager", "output")]
    assert [width for _, _, width in declared] == [6, 11, 22]


def test_33_bit_port_is_flagged():
    modules = ports((CASES / "cosim_wide_port.sv").read_text())
    assert wide_ports(modules) == ["wide_cosim.out (33 bits)", "wide_cosim.ascending (33 bits)"]
    assert ("in", "input", 32) in modules["wide_cosim"]
    assert ("narrow", "output", 1) in modules["wide_cosim"]


@pytest.mark.parametrize("high, low, width", [(31, 0, 32), (0, 31, 32), (32, 0, 33), (0, 32, 33), (7, 7, 1)])
def test_width_in_either_order(high, low, width):
    text = f"module m (input logic [{high}:{low}] a, output logic b);\nendmodule\n"
    assert ports(text)["m"][0] == ("a", "input", width)


def test_names_under_one_declaration_share_its_width():
    text = "module m (input logic [40:0] a, b, output logic c);\nendmodule\n"
    assert wide_ports(ports(text)) == ["m.a (41 bits)", "m.b (41 bits)"]


def test_garbled_file_fails():
    with pytest.raises(PortError):
        ports((CASES / "cosim_garbled.sv").read_text())


@pytest.mark.parametrize("text", [
    "",
    "// only a comment\n",
    "module m (input logic [WIDTH-1:0] a);\nendmodule\n",
    "module m (input logic [31:0][1:0] a);\nendmodule\n",
    "module m (a, b);\ninput a;\noutput b;\nendmodule\n",
    "module m (input logic [31:0] a);\n",
    "module m (input logic a);\nendmodule\nendmodule\n",
])
def test_unreadable_ports_fail(text):
    with pytest.raises(PortError):
        ports(text)
