"""The product's netlists hold no ideal part (R26), and the benches' routed level is the macro's netlist
with only the route and its wire load added."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SYMBOL = re.compile(r"^sky130_fd_pr/")
PIN_SYMBOLS = {"devices/iopin.sym", "devices/ipin.sym", "devices/opin.sym", "devices/lab_pin.sym", "devices/lab_wire.sym"}


def cards(text):
    """The netlist's element and control lines, continuations joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.split("\n") if line.strip() and not line.startswith("*")]


def subckt(text, name):
    """The ports and the element lines of one subcircuit."""
    lines = cards(text)
    start = next(i for i, words in enumerate(lines) if words[:2] == [".subckt", name])
    end = next(i for i in range(start, len(lines)) if lines[i][0].lower() == ".ends")
    return lines[start][2:], lines[start + 1:end]


def test_product_netlists_hold_only_instances():
    for path in sorted((ROOT / "netlists").glob("*.spice")):
        for words in cards(path.read_text()):
            assert words[0][0].lower() in "x.", f"{path.name}: {' '.join(words)} is not a cell instance"


def test_leaf_schematics_hold_only_kit_devices():
    for path in sorted((ROOT / "cells").glob("*.sch")):
        for symbol in re.findall(r"(?m)^C \{([^}]+)\}", path.read_text()):
            assert KIT_SYMBOL.match(symbol) or symbol in PIN_SYMBOLS, f"{path.name}: {symbol}"


def test_routed_level_is_the_macro_with_its_route():
    ports, macro = subckt((ROOT / "netlists" / "aucab.spice").read_text(), "aucab")
    routed_ports, routed = subckt((ROOT / "benches" / "routed.spice").read_text(), "aucab_routed")
    assert routed_ports == ports
    instances = {words[0]: words[1:] for words in macro}
    routed_instances = {words[0]: words[1:] for words in routed if words[0][0].lower() == "x"}
    assert routed_instances.keys() == instances.keys()
    for name, nets in instances.items():
        expected = [("vdiv" if (name, net) == ("xdiv", "vcas") else net) for net in nets]
        assert routed_instances[name] == expected, name
    others = {words[0]: words[1:] for words in routed if words[0][0].lower() != "x"}
    assert others == {"Lvcas": ["vdiv", "vcas", "0.25n"], "Cw_vcas": ["vdiv", "vss", "48f"]}


def test_macro_level_is_the_extraction_with_its_ground_route():
    ports, _ = subckt((ROOT / "netlists" / "aucab.spice").read_text(), "aucab")
    routed_ports, routed = subckt((ROOT / "benches" / "macro_routed.spice").read_text(), "aucab_routed")
    assert routed_ports == ports
    instances = [words for words in routed if words[0][0].lower() == "x"]
    assert instances == [["xmacro", *[("vss_pins" if net == "vss" else net) for net in ports], "aucab"]]
    others = {words[0]: words[1:] for words in routed if words[0][0].lower() != "x"}
    assert others == {"Rvss_route": ["vss_pins", "vss", "3.1m"]}


def test_both_fixtures_share_the_board():
    for name, level in (("fixture.spice", "routed.spice"), ("macro_fixture.spice", "macro_routed.spice")):
        includes = [words[1] for words in cards((ROOT / "benches" / name).read_text()) if words[0] == ".include"]
        assert includes == [level, "board.spice"], name
