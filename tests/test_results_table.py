"""The README's results table must agree with the datasheet's characteristics table.

Both are written by doc/tables/characteristics.py; this catches a hand edit of either one.
"""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- results table: made by doc/tables/characteristics.py"
END = "<!-- end of results table -->"
COLUMNS = ("figure", "limit", "min", "typ", "max", "unit", "over", "bench", "source")


def readme_rows():
    text = (ROOT / "README.md").read_text()
    assert BEGIN in text and END in text, "README.md has no results table markers"
    block = text.split(BEGIN, 1)[1].split(END, 1)[0]
    lines = [line for line in block.splitlines() if line.startswith("|")]
    assert lines[0] == "| " + " | ".join(COLUMNS) + " |", f"unexpected header {lines[0]}"
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        assert len(cells) == len(COLUMNS), f"cannot read '{line}'"
        rows[cells[0]] = dict(zip(COLUMNS, cells))
    return rows


def datasheet_rows():
    lines = (ROOT / "doc" / "characteristics.rst").read_text().splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     -"):
            assert rows, f"cell before any row: '{line}'"
            rows[-1].append(line[len("     -"):].strip())
    assert rows and rows[0] == list(COLUMNS), f"unexpected header {rows[:1]}"
    table = {}
    for cells in rows[1:]:
        assert len(cells) == len(COLUMNS), f"cannot read row {cells}"
        table[cells[0]] = dict(zip(COLUMNS, cells))
    return table


def test_readme_rows_are_datasheet_rows():
    readme = readme_rows()
    datasheet = datasheet_rows()
    assert len(readme) >= 10
    for label, row in readme.items():
        assert label in datasheet, f"README row '{label}' is not in the datasheet"
        assert row == datasheet[label], f"README row '{label}' differs from the datasheet"
