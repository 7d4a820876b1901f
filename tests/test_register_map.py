import re
from pathlib import Path

import pytest

import register_map

ROOT = Path(__file__).resolve().parents[1]

SMALL = """// map
package small_pkg;

    // addresses
    localparam logic [7:0] ADDR_FIRST  = 8'h00;
    localparam logic [7:0] ADDR_SECOND = 8'h2C;   // trailing comment
    localparam int FLAG_BIT = 5;
    localparam logic [31:0] FLAG = 32'd1 << FLAG_BIT;
    localparam logic [15:0] WIDE = 16'b1010_0000_0000_0001;

endpackage
"""


def test_known_answer():
    constants = register_map.parse(SMALL)
    assert constants == {"ADDR_FIRST": 0x00, "ADDR_SECOND": 0x2C, "FLAG_BIT": 5, "FLAG": 32,
                         "WIDE": 0xA001}
    assert register_map.addresses(constants) == {"FIRST": 0x00, "SECOND": 0x2C}


@pytest.mark.parametrize("old, new", [
    ("8'h2C;", "8'h2C"),                         # no semicolon
    ("8'h2C;", "8'hXY;"),                        # not hex
    ("8'h2C;", "8'h12C;"),                       # wider than its size
    ("8'h2C;", "8'h00;"),                        # shares an address
    ("= 32'd1 << FLAG_BIT;", "= 32'd1 << NOKIT;"),  # undefined name
    ("= 32'd1 << FLAG_BIT;", "= FLAG_BIT + 1;"),    # expression it does not read
    ("    localparam int FLAG_BIT = 5;\n", "    localparam int FLAG_BIT = 5;\n" * 2),
    ("    localparam int FLAG_BIT = 5;\n", "    parameter int FLAG_BIT = 5;\n"),
    ("endpackage\n", ""),
    ("package small_pkg;\n", ""),
])
def test_garbled_line_fails(old, new):
    assert old in SMALL
    with pytest.raises(register_map.RegisterMapError):
        register_map.parse(SMALL.replace(old, new, 1))


def test_no_address_fails():
    with pytest.raises(register_map.RegisterMapError):
        register_map.parse("package empty_pkg;\n    localparam int A = 1;\nendpackage\n")


def test_missing_package_fails(tmp_path):
    with pytest.raises(register_map.RegisterMapError):
        register_map.read(str(tmp_path / "nokit_pkg.sv"))


def test_packages_compile_first():
    paths = ["rtl/lms.sv", "rtl/jorim_registers_pkg.sv", "rtl/band_control.sv"]
    assert register_map.in_compile_order(paths) == [
        "rtl/jorim_registers_pkg.sv", "rtl/band_control.sv", "rtl/lms.sv"]


def readme_table():
    """Register names and addresses of rtl/README.md's register map."""
    text = (ROOT / "rtl" / "README.md").read_text()
    section = text.split("## Register map", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        if match := re.match(r"^\| (0x[0-9A-Fa-f]{2}) \| ([A-Z_]+) \|", line):
            rows[match[2]] = int(match[1], 16)
    return rows


def test_readme_table_matches_package():
    table = readme_table()
    assert len(table) >= 20
    assert table == register_map.addresses(register_map.read())


def test_package_registers_are_contiguous():
    # the reset bench reads registers 0 to REGISTER_COUNT - 1 at four times their index
    constants = register_map.read()
    found = sorted(register_map.addresses(constants).values())
    assert found == [4 * index for index in range(constants["REGISTER_COUNT"])]


def test_control_bits():
    constants = register_map.read()
    assert (constants["CONTROL_RUN"], constants["CONTROL_START_PRESET"],
            constants["CONTROL_LMS_ENABLE"]) == (1, 2, 4)


def test_fixed_point_fields():
    # width and fraction bits of every fixed-point field, as the RTL and the model scale them
    constants = register_map.read()
    fields = {name: (constants[f"{name}_WIDTH"], constants[f"{name}_FRACTION"])
              for name in ("FCW", "FINE", "G", "K", "W")}
    assert fields == {"FCW": (21, 16), "FINE": (16, 6), "G": (19, 8), "K": (13, 6), "W": (14, 6)}
