"""Lists of built cells in the documents."""

import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = tomllib.loads((ROOT / "signoff" / "knit.toml").read_text())["library"]["cells"]


def readme_cells(text):
    """Cells of the README's table under '## Cells'."""
    section = text.split("## Cells", 1)[1].split("\n## ", 1)[0]
    return [match.group(1) for match in re.finditer(r"^\| (knit_\w+) \|", section, re.M)]


def test_readme_lists_the_built_cells():
    listed = readme_cells((ROOT / "README.md").read_text())
    print(f"README lists {listed}, signoff/knit.toml builds {CELLS}")
    assert sorted(listed) == sorted(CELLS)


def test_a_cell_missing_from_the_readme_is_seen():
    print("a README table without knit_buf")
    text = (ROOT / "README.md").read_text()
    shorter = "\n".join(line for line in text.splitlines() if not line.startswith("| knit_buf |"))
    assert sorted(readme_cells(shorter)) != sorted(CELLS)
