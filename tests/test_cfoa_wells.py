import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cfoa_wells"
WELLS = ("B", "X", "BW", "W")
NWELLS = ("a", "X", "W", "aw")
ISOLBOX = re.compile(r"^(xdi\d+)\s+(\S+)\s+\S+\s+\S+\s+isolbox\s+(.*)$", re.IGNORECASE)
DIODE = re.compile(r"^(xdw\d+)\s+(\S+)\s+(\S+)\s+ddnwpsub\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b")
AREA = re.compile(r"\bab\s*=\s*([0-9.eE+-]+)p\b")
PERIMETER = re.compile(r"\bpb\s*=\s*([0-9.eE+-]+)u\b")


def read_printed(path, word):
    """Return {net: (a, b)} from the lines 'WORD NET a b' that the layout script prints."""
    sizes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        assert len(words) == 4 and words[0] == word, f"{path}: cannot read '{line}'"
        assert words[1] not in sizes, f"{path}: two {word} lines on {words[1]}"
        sizes[words[1]] = (float(words[2]), float(words[3]))
    return sizes


def read_nbulay(path):
    """Return {net: (w_um, l_um)} from the lines 'nbulay NET w_um l_um'."""
    return read_printed(path, "nbulay")


def read_nwells(path):
    """Return {net: (area_um2, perimeter_um)} from the lines 'nwell NET area_um2 perimeter_um'."""
    return read_printed(path, "nwell")


def cfoa_wells_lines(path):
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cfoa_wells"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return
        elif inside:
            yield line.split("$")[0].strip()


def read_isolboxes(path):
    """Return {net: (w_um, l_um)} of the isolbox instances in the subcircuit cfoa_wells."""
    boxes = {}
    for line in cfoa_wells_lines(path):
        match = ISOLBOX.match(line)
        if match:
            sizes = dict(SIZE.findall(match.group(3)))
            assert set(sizes) == {"w", "l"}, f"{path}: {match.group(1)} has no w and l in um"
            assert match.group(2) not in boxes, f"{path}: two isolboxes on {match.group(2)}"
            boxes[match.group(2)] = (float(sizes["w"]), float(sizes["l"]))
    return boxes


def read_well_diodes(path):
    """Return {net: (area_um2, perimeter_um, substrate)} of the ddnwpsub instances in cfoa_wells.

    A net inside the drawn leaf is written xcore.NET and read as NET.
    """
    diodes = {}
    for line in cfoa_wells_lines(path):
        match = DIODE.match(line)
        if match:
            name, net, substrate, rest = match.groups()
            area, perimeter = AREA.findall(rest), PERIMETER.findall(rest)
            assert len(area) == len(perimeter) == 1, f"{path}: {name} has no ab in p and pb in u"
            net = net.removeprefix("xcore.")
            assert net not in diodes, f"{path}: two well diodes on {net}"
            diodes[net] = (float(area[0]), float(perimeter[0]), substrate)
    return diodes


def mismatches(drawn, netlist):
    problems = []
    for net in WELLS:
        if net not in drawn:
            problems.append(f"{net}: no nBuLay box drawn")
        elif net not in netlist:
            problems.append(f"{net}: no isolbox in cfoa_wells")
        elif any(abs(a - b) > 1e-6 for a, b in zip(drawn[net], netlist[net])):
            problems.append(f"{net}: isolbox w={netlist[net][0]}u l={netlist[net][1]}u, "
                            f"drawn {drawn[net][0]} x {drawn[net][1]} um")
    for net in sorted(set(drawn) | set(netlist)):
        if net not in WELLS:
            problems.append(f"{net}: not an isolated well of the cfoa")
    return problems


def diode_mismatches(drawn, netlist):
    problems = []
    for net in NWELLS:
        if net not in drawn:
            problems.append(f"{net}: no source-tied n-well drawn")
        elif net not in netlist:
            problems.append(f"{net}: no well diode in cfoa_wells")
        else:
            area, perimeter, substrate = netlist[net]
            if any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip((area, perimeter), drawn[net])):
                problems.append(f"{net}: well diode ab={area}p pb={perimeter}u, "
                                f"drawn {drawn[net][0]} um2 and {drawn[net][1]} um")
            if substrate != "VSS":
                problems.append(f"{net}: well diode to {substrate}, not to VSS")
    for net in sorted(set(drawn) | set(netlist)):
        if net not in NWELLS:
            problems.append(f"{net}: not a source-tied n-well of the cfoa")
    return problems


def leaf_nets(path):
    """Return the nets of the subcircuit cfoa in a netlist, in lower case as ngspice reads them."""
    nets = set()
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cfoa"]:
            inside = True
            nets.update(word.lower() for word in words[2:])
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "XxMmCcRr":
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def test_isolboxes_equal_drawn_boxes():
    nbulay = ROOT / "build" / "gds" / "cfoa_nbulay.txt"
    assert nbulay.is_file(), f"{nbulay} is missing, run make layout first"
    assert mismatches(read_nbulay(nbulay), read_isolboxes(ROOT / "circuit" / "drucfoabiquad.spice")) == []


def test_well_diodes_equal_drawn_wells():
    nwell = ROOT / "build" / "gds" / "cfoa_nwell.txt"
    assert nwell.is_file(), f"{nwell} is missing, run make layout first"
    assert diode_mismatches(read_nwells(nwell), read_well_diodes(ROOT / "circuit" / "drucfoabiquad.spice")) == []


def test_inner_wells_are_nets_of_the_leaf():
    # ngspice joins xcore.a with the leaf's own net a only while the net keeps its schematic name
    schematic = ROOT / "build" / "xschem" / "cfoa.spice"
    assert schematic.is_file(), f"{schematic} is missing, run make netlists first"
    nets = leaf_nets(schematic)
    missing = [net for net in read_well_diodes(ROOT / "circuit" / "drucfoabiquad.spice") if net.lower() not in nets]
    assert missing == []


def test_comparison_finds_one_wrong_box():
    problems = mismatches(read_nbulay(CASES / "nbulay.txt"), read_isolboxes(CASES / "wells.spice"))
    assert problems == ["W: isolbox w=10.86u l=6.0u, drawn 10.86 x 7.74 um"]


def test_unreadable_box_line_fails(tmp_path):
    (tmp_path / "nbulay.txt").write_text("nbulay X 10.86\n")
    with pytest.raises(AssertionError, match="cannot read"):
        read_nbulay(tmp_path / "nbulay.txt")


def test_comparison_finds_one_wrong_diode():
    problems = diode_mismatches(read_nwells(CASES / "nwell.txt"), read_well_diodes(CASES / "wells.spice"))
    assert problems == ["W: well diode ab=52.1664p pb=48.4u, drawn 137.5296 um2 and 48.4 um"]


def test_unreadable_well_line_fails(tmp_path):
    (tmp_path / "nwell.txt").write_text("nwell X 137.5296\n")
    with pytest.raises(AssertionError, match="cannot read"):
        read_nwells(tmp_path / "nwell.txt")
