"""Kit voltage limits"""

import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from rampcell import kit

LIMITS = ROOT / "signoff" / "doubler.limits.toml"
DOCUMENT = ("libs.doc", "doc", "SG13G2_os_process_spec.pdf")

# map limit rows to document sections
ROWS = {"stress_hv": ("HV-NMOS", "HV-PMOS"), "stress_lv": ("NMOS", "PMOS")}
SECTIONS = tuple(section for sections in ROWS.values() for section in sections)

# A title may hold no dot, so the contents lines with their dot leaders are never
# taken for headings. Table rows are indented and never match either.
HEADING = re.compile(r"^(?:\d|\d+(?:\.\d+)+)\s+(?P<title>[A-Za-z][^.]*?)\s*$")
STATEMENT = re.compile(r"^\s*VGS\s*≤")
VALUE = re.compile(r"^\s*VGS\s*≤\s*(?P<value>\d+(?:[.,]\d+)?)\s*V\b")


class SpecError(Exception):
    pass


def document_text(path):
    if shutil.which("pdftotext") is None:
        raise SpecError("pdftotext is not on PATH: install poppler-utils")
    if not path.is_file():
        raise SpecError(f"the kit has no process specification at {path}")
    done = subprocess.run(["pdftotext", "-layout", str(path), "-"], capture_output=True, text=True)
    if done.returncode != 0:
        raise SpecError(f"pdftotext cannot read {path}: {done.stderr.strip()}")
    if not done.stdout.strip():
        raise SpecError(f"pdftotext found no text in {path}")
    return done.stdout


def section_lines(text, title):
    """The lines under one numbered heading, up to the next heading."""
    found = []
    lines = None
    for line in text.replace("\f", "\n").splitlines():
        heading = HEADING.match(line)
        if heading:
            lines = [] if heading["title"] == title else None
            if lines is not None:
                found.append(lines)
        elif lines is not None:
            lines.append(line)
    if not found:
        raise SpecError(f"the process specification has no section {title}")
    if len(found) > 1:
        raise SpecError(f"the process specification has {len(found)} sections {title}")
    return found[0]


def read_limits(text):
    """{section: largest VGS in V} from the statement under each section heading."""
    values = {}
    for section in SECTIONS:
        statements = [line for line in section_lines(text, section) if STATEMENT.match(line)]
        if len(statements) != 1:
            raise SpecError(f"section {section} states its VGS limit {len(statements)} times, not once")
        value = VALUE.match(statements[0])
        if not value:
            raise SpecError(f"section {section}: cannot read a voltage from {statements[0].strip()!r}")
        values[section] = float(value["value"].replace(",", "."))
    return values


def signoff_limits(path=LIMITS):
    """{section: max in V} from the locked stress rows."""
    rows = tomllib.loads(path.read_text())["spec"]
    limits = {}
    for name, sections in ROWS.items():
        matches = [row for row in rows if row["name"] == name]
        if len(matches) != 1:
            raise SpecError(f"{path.name} has {len(matches)} rows {name}, not one")
        row = matches[0]
        if row.get("unit") != "V" or "max" not in row:
            raise SpecError(f"{path.name} row {name} gives no max in V")
        for section in sections:
            limits[section] = row["max"]
    return limits


def mismatches(values, limits):
    return [(section, values[section], limits[section])
            for section in limits if values[section] != limits[section]]


SAMPLE = """\
                                 SG13G2 Process Specification Rev. 1.2

2.1     NMOS.............................................................. 7
2.4     HV-NMOS........................................................... 9

1 General Information
a thick oxide for a 3.3 V supply voltage.

2 Process Control Parameters

2.1   NMOS
VGS ≤ 1,65 V @ 125°C
Breakdown Voltage       BVDSSN013          V      2.0     2.7
                                                              Page 7 of 26
\f                                 SG13G2 Process Specification Rev. 1.2

2.2   PMOS
VGS ≤ 1,65 V @ 125°C
Breakdown Voltage       BVDSSP013          V              -2.9    -2.2

2.3   iNMOS
VGS ≤ 1,8 V @ 125°C

2.4   HV-NMOS
VGS ≤ 3,3V (Maximum) @ 27°C for LG ≥ 0,6 µm

2.5   HV-PMOS
VGS ≤ 3,3V (Maximum) @ 27°C for LG ≥ 0,5 µm

2.6   HV-iNMOS
VGS ≤ 5,0V (Maximum) @ 27°C for LG ≥ 0,6 µm

2.7   Rsil
Sheet Resistance              RSNRSIL          ohm       6.2      7.0      7.8
"""


def edit(section, statement):
    """SAMPLE with the line under one heading replaced, or dropped when None."""
    pattern = re.compile(rf"^(\d\.\d\s+{re.escape(section)}\n)VGS[^\n]*\n", re.MULTILINE)
    assert pattern.search(SAMPLE)
    return pattern.sub(lambda match: match[1] + ("" if statement is None else statement + "\n"), SAMPLE)


# read made-up text

def test_sample_is_read_section_by_section():
    values = read_limits(SAMPLE)
    assert values == {"NMOS": 1.65, "PMOS": 1.65, "HV-NMOS": 3.3, "HV-PMOS": 3.3}
    assert mismatches(values, signoff_limits()) == []


@pytest.mark.parametrize("section, statement, value", [
    ("HV-NMOS", "VGS ≤ 3,31V (Maximum) @ 27°C for LG ≥ 0,6 µm", 3.31),
    ("HV-PMOS", "VGS ≤ 3.29 V (Maximum)", 3.29),
    ("NMOS", "VGS ≤ 1,66 V @ 125°C", 1.66),
    ("PMOS", "VGS ≤ 1,651 V @ 125°C", 1.651),
])
def test_value_just_off_the_limit_differs(section, statement, value):
    found = mismatches(read_limits(edit(section, statement)), signoff_limits())
    print(f"{section}: {statement!r} gives {found}")
    assert found == [(section, value, 3.3 if section.startswith("HV") else 1.65)]


@pytest.mark.parametrize("section", SECTIONS)
def test_missing_section_fails(section):
    text = re.sub(rf"^\d\.\d\s+{re.escape(section)}\nVGS[^\n]*\n", "", SAMPLE, flags=re.MULTILINE)
    with pytest.raises(SpecError, match=f"no section {section}$"):
        read_limits(text)


# The next section states a limit of its own, which must not be taken instead.
@pytest.mark.parametrize("section", SECTIONS)
def test_missing_statement_fails(section):
    with pytest.raises(SpecError, match=f"section {section} states its VGS limit 0 times"):
        read_limits(edit(section, None))


def test_second_statement_fails():
    text = edit("HV-PMOS", "VGS ≤ 3,3V (Maximum)\nVGS ≤ 2,5V (Maximum)")
    with pytest.raises(SpecError, match="HV-PMOS states its VGS limit 2 times"):
        read_limits(text)


@pytest.mark.parametrize("statement", [
    "VGS ≤ 3,,3V (Maximum)",
    "VGS ≤ 3.3mV (Maximum)",
    "VGS ≤ 3,3 (Maximum)",
    "VGS ≤ V (Maximum)",
    "VGS ≤ 3,3O V (Maximum)",
    "VGS ≤ -3,3V (Maximum)",
])
def test_garbled_value_fails(statement):
    with pytest.raises(SpecError, match="HV-NMOS: cannot read a voltage"):
        read_limits(edit("HV-NMOS", statement))


def test_duplicate_heading_fails():
    with pytest.raises(SpecError, match="2 sections NMOS"):
        read_limits(SAMPLE + "\n2.8   NMOS\nVGS ≤ 1,65 V @ 125°C\n")


# fail on a bad document or limit file

def test_missing_pdftotext_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpecError, match="install poppler-utils"):
        document_text(tmp_path / "spec.pdf")


def test_missing_document_fails(tmp_path):
    with pytest.raises(SpecError, match="has no process specification"):
        document_text(tmp_path / "nokit" / "spec.pdf")


def test_unreadable_document_fails(tmp_path):
    path = tmp_path / "spec.pdf"
    path.write_text("not a pdf")
    with pytest.raises(SpecError, match="cannot read"):
        document_text(path)


def test_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.read_text().replace('name = "stress_lv"', 'name = "stress_lv_old"'))
    with pytest.raises(SpecError, match="0 rows stress_lv"):
        signoff_limits(path)


# compare the kit's document with the signoff rows

def test_kit_document_matches_signoff_limits():
    path = kit.root().joinpath(*DOCUMENT)
    print(f"reading {path}")
    values = read_limits(document_text(path))
    limits = signoff_limits()
    for section, value in values.items():
        print(f"{section}: VGS up to {value} V, {LIMITS.name} max {limits[section]} V")
    assert mismatches(values, limits) == []
