import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cfoa_wells"
WELLS = ("B", "X", "BW", "W")
ISOLBOX = re.compile(r"^(xdi\d+)\s+(\S+)\s+\S+\s+\S+\s+isolbox\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b")


def read_nbulay(path):
    """Return {net: (w_um, l_um)} from the lines 'nbulay NET w_um l_um' that the layout script prints."""
    boxes = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        assert len(words) == 4 and words[0] == "nbulay", f"{path}: cannot read '{line}'"
        assert words[1] not in boxes, f"{path}: two boxes on {words[1]}"
        boxes[words[1]] = (float(words[2]), float(words[3]))
    return boxes


def read_isolboxes(path):
    """Return {net: (w_um, l_um)} of the isolbox instances in the subcircuit cfoa_wells."""
    boxes = {}
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "cfoa_wells"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = ISOLBOX.match(line.split("$")[0].strip())
            if match:
                sizes = dict(SIZE.findall(match.group(3)))
                assert set(sizes) == {"w", "l"}, f"{path}: {match.group(1)} has no w and l in um"
                assert match.group(2) not in boxes, f"{path}: two isolboxes on {match.group(2)}"
                boxes[match.group(2)] = (float(sizes["w"]), float(sizes["l"]))
    return boxes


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


def test_isolboxes_equal_drawn_boxes():
    nbulay = ROOT / "build" / "gds" / "cfoa_nbulay.txt"
    assert nbulay.is_file(), f"{nbulay} is missing, run make layout first"
    assert mismatches(read_nbulay(nbulay), read_isolboxes(ROOT / "circuit" / "drucfoabiquad.spice")) == []


def test_comparison_finds_one_wrong_box():
    problems = mismatches(read_nbulay(CASES / "nbulay.txt"), read_isolboxes(CASES / "wells.spice"))
    assert problems == ["W: isolbox w=10.86u l=6.0u, drawn 10.86 x 7.74 um"]


def test_unreadable_box_line_fails(tmp_path):
    (tmp_path / "nbulay.txt").write_text("nbulay X 10.86\n")
    with pytest.raises(AssertionError, match="cannot read"):
        read_nbulay(tmp_path / "nbulay.txt")
