# ------------------------------------------------------------------------------------------
# test_bench_copies.py   Bench copies of rx_analog keep its wiring
# ------------------------------------------------------------------------------------------

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
RX_ANALOG = ROOT / "blocks" / "rx_analog.sp"

# Each copy declares the pins it moves to other nets, as (instance, pin index): net, and the
# elements that it adds, with their nets.
COPIES = {
    "cmfb": dict(
        deck="benches/cmfb.sp",
        subckt="rx_analog_probe",
        renames={("xload", 2): "cma", ("xload", 3): "cmg", ("xcwcm", 0): "cma"},
        extras={"vprobe": ("cma", "cmg"), "iprobe": ("vss", "cmg")},
    ),
    "vcmi_loop": dict(
        deck="benches/vcmi_loop.sp",
        subckt="rx_analog_follower",
        renames={("xbias", 4): "vcmis"},
        extras={"vprobe": ("vcmi", "vcmis"), "iprobe": ("vss", "vcmis")},
    ),
    "startup": dict(
        deck="benches/startup.sp",
        subckt="rx_analog_tap",
        renames={("xcore", 12): "vssc"},
        extras={"vpair": ("vssc", "vss")},
    ),
    "supply_ramp": dict(
        deck="benches/supply_ramp.sp",
        subckt="rx_analog_tap",
        renames={("xcore", 12): "vssc"},
        extras={"vpair": ("vssc", "vss")},
    ),
}


# ---- Netlist reading --------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $")[0].split("\t$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subckt(path, name):
    """Ports and elements of one subcircuit, all names in lower case."""
    ports, elements, inside = None, {}, False
    for line in logical_lines(Path(path).read_text()):
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and tokens[1] == name:
            ports = [t for t in tokens[2:] if "=" not in t]
            inside = True
        elif inside and tokens[0] == ".ends":
            break
        elif inside:
            assert tokens[0] not in elements, f"{path}: {tokens[0]} appears twice"
            elements[tokens[0]] = element(tokens)
    assert ports is not None, f"{path}: no subcircuit {name}"
    return ports, elements


def element(tokens):
    words = [t for t in tokens[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    if tokens[0].startswith("x"):
        return dict(nets=tuple(words[:-1]), block=words[-1], params=params)
    return dict(nets=tuple(words[:2]), block=tokens[0][0], params=params)


# ---- Comparison ---------------------------------------------------------------------------
def differences(reference, deck, subckt, renames, extras):
    ref_ports, ref_elements = read_subckt(reference, "rx_analog")
    ports, elements = read_subckt(deck, subckt)
    found = []
    if ports != ref_ports:
        found.append(f"ports {ports} against {ref_ports}")

    expected = {name: dict(item, nets=list(item["nets"])) for name, item in ref_elements.items()}
    for (name, pin), net in renames.items():
        if name not in expected or pin >= len(expected[name]["nets"]):
            found.append(f"rename of {name} pin {pin} matches nothing in rx_analog")
            continue
        expected[name]["nets"][pin] = net

    for name, item in expected.items():
        item["nets"] = tuple(item["nets"])
        if name not in elements:
            found.append(f"{name} missing from the copy")
        elif elements[name] != item:
            found.append(f"{name} is {elements[name]} in the copy, {item} in rx_analog")
    for name, item in elements.items():
        if name in expected:
            continue
        if name not in extras:
            found.append(f"{name} in the copy only")
        elif item["nets"] != extras[name]:
            found.append(f"{name} on {item['nets']}, declared on {extras[name]}")
    for name in extras:
        if name not in elements:
            found.append(f"declared {name} missing from the copy")
    return found


# ---- Tests ----------------------------------------------------------------------------------
@pytest.mark.parametrize("copy", sorted(COPIES))
def test_copy_matches_rx_analog(copy):
    case = COPIES[copy]
    assert differences(RX_ANALOG, ROOT / case["deck"], case["subckt"],
                       case["renames"], case["extras"]) == []


def test_reference_has_every_block():
    _, elements = read_subckt(RX_ANALOG, "rx_analog")
    blocks = {item["block"] for item in elements.values()}
    assert {"rx_core", "cg_stage", "load_cmfb", "bias", "cap_cmim"} <= blocks


def copy_with(tmp_path, case, old, new):
    deck = (ROOT / case["deck"]).read_text()
    assert old in deck
    path = tmp_path / "copy.sp"
    path.write_text(deck.replace(old, new, 1))
    return path


def test_rewired_copy_fails(tmp_path):
    case = COPIES["startup"]
    _, elements = read_subckt(ROOT / case["deck"], case["subckt"])
    assert elements["xcg"]["nets"][:2] == ("ifp", "ifn")
    deck = copy_with(tmp_path, case, "Xcg      IFP IFN", "Xcg      IFN IFP")
    found = differences(RX_ANALOG, deck, case["subckt"], case["renames"], case["extras"])
    assert any(line.startswith("xcg ") for line in found)


def test_copy_missing_an_instance_fails(tmp_path):
    case = COPIES["cmfb"]
    deck = copy_with(tmp_path, case, "XCWIN    IFN   VSS", "* XCWIN  IFN   VSS")
    found = differences(RX_ANALOG, deck, case["subckt"], case["renames"], case["extras"])
    assert "xcwin missing from the copy" in found


def test_wire_load_size_is_compared(tmp_path):
    case = COPIES["startup"]
    deck = copy_with(tmp_path, case, "XCWOP    OUTP  VSS   cap_cmim  w=2.5u  l=2.5u",
                     "XCWOP    OUTP  VSS   cap_cmim  w=2.0u  l=2.5u")
    found = differences(RX_ANALOG, deck, case["subckt"], case["renames"], case["extras"])
    assert any(line.startswith("xcwop ") for line in found)


def test_instance_added_to_rx_analog_fails(tmp_path):
    text = RX_ANALOG.read_text()
    marker = ".ends rx_analog"
    assert marker in text
    reference = tmp_path / "rx_analog.sp"
    reference.write_text(text.replace(
        marker, "XCWBP    VBP   VSS   cap_cmim  w=1.14u l=1.14u\n" + marker))
    for case in COPIES.values():
        found = differences(reference, ROOT / case["deck"], case["subckt"],
                            case["renames"], case["extras"])
        assert "xcwbp missing from the copy" in found


def test_undeclared_element_in_copy_fails(tmp_path):
    case = COPIES["startup"]
    deck = copy_with(tmp_path, case, "Vpair    VSSC  VSS   0",
                     "Vpair    VSSC  VSS   0\nRleak    VTAIL VSS   1g")
    found = differences(RX_ANALOG, deck, case["subckt"], case["renames"], case["extras"])
    assert "rleak in the copy only" in found


def test_follower_probe_must_open_the_loop(tmp_path):
    case = COPIES["vcmi_loop"]
    deck = copy_with(tmp_path, case, "VCMI VCMIS VBP", "VCMI VCMI  VBP")
    found = differences(RX_ANALOG, deck, case["subckt"], case["renames"], case["extras"])
    assert any(line.startswith("xbias ") for line in found)
