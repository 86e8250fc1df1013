"""Generated specification tables."""

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "doc" / "spec_rows.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(GENERATOR), *map(str, arguments)], capture_output=True, text=True)


def test_committed_tables_equal_the_generated_ones(tmp_path):
    print("regenerating doc/spec_rows.rst")
    target = tmp_path / "spec_rows.rst"
    assert run(ROOT / "signoff" / "knit.limits.toml", target).returncode == 0
    assert target.read_text() == (ROOT / "doc" / "spec_rows.rst").read_text()


def test_every_row_is_in_the_tables():
    text = (ROOT / "doc" / "spec_rows.rst").read_text()
    limits = tomllib.loads((ROOT / "signoff" / "knit.limits.toml").read_text())
    names = [row["name"] for row in limits["spec"]]
    print(f"{len(names)} rows")
    assert names and all(f"``{name}``" in text for name in names)


def test_garbled_limits_fail(tmp_path):
    print("a row without a bound, and a file that is no TOML")
    source = tmp_path / "limits.toml"
    source.write_text('[[corner]]\nname = "tt"\ntemp = 27\nvdd = 4.2\n[[spec]]\nname = "x"\nfigure = "b.x"\ncell = "c"\nabout = "a"\n')
    result = run(source, tmp_path / "out.rst")
    assert result.returncode != 0 and "no bound" in result.stderr
    source.write_text("[[spec]\n")
    assert run(source, tmp_path / "out.rst").returncode != 0


def test_bounds_read_in_words(tmp_path):
    print("min only, max only, both")
    source = tmp_path / "limits.toml"
    source.write_text('[[corner]]\nname = "tt"\ntemp = 27\nvdd = 4.2\n'
                      '[[spec]]\nname = "a"\nfigure = "b.a"\ncell = "c"\nabout = "x"\nmin = 2\nunit = "V"\n'
                      '[[spec]]\nname = "b"\nfigure = "b.b"\ncell = "c"\nabout = "x"\nmax = 3\nunit = "V"\n'
                      '[[spec]]\nname = "c"\nfigure = "b.c"\ncell = "c"\nabout = "x"\nmin = 1\nmax = 5\nunit = "V"\n')
    target = tmp_path / "out.rst"
    assert run(source, target).returncode == 0
    text = target.read_text()
    assert "at least 2 V" in text and "at most 3 V" in text and "1 to 5 V" in text


ROW = '[[spec]]\nname = "a"\nfigure = "b.a"\ncell = "c"\nabout = "x"\nmin = 2\nunit = "V"\n'
CORNER = '[[corner]]\nname = "{}"\ntemp = 27\nvdd = 4.2\n'


def test_corners_come_from_an_included_file(tmp_path):
    print("a limits file whose corners lie in the file it includes")
    corners = tmp_path / "corners.toml"
    corners.write_text(CORNER.format("tt") + CORNER.format("slow"))
    source = tmp_path / "limits.toml"
    source.write_text(f'include = "{corners}"\n' + ROW)
    target = tmp_path / "out.rst"
    result = run(source, target)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = target.read_text()
    assert "   * - slow" in text and "   * - tt" in text
    assert f"from {source} and {corners}." in text


def test_missing_include_fails(tmp_path):
    print("an include that names no file, must fail")
    source = tmp_path / "limits.toml"
    source.write_text(f'include = "{tmp_path / "nothing.toml"}"\n' + CORNER.format("tt") + ROW)
    result = run(source, tmp_path / "out.rst")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_corner_in_both_files_fails(tmp_path):
    print("the same corner in the limits file and its include, must fail")
    corners = tmp_path / "corners.toml"
    corners.write_text(CORNER.format("tt"))
    source = tmp_path / "limits.toml"
    source.write_text(f'include = "{corners}"\n' + CORNER.format("tt") + ROW)
    result = run(source, tmp_path / "out.rst")
    assert result.returncode != 0 and "corner tt is defined twice" in result.stderr
