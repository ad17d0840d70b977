# Row template against the kit

from pathlib import Path

import pytest

from tech.rules import DBU, LAYERS, kit_path
from tech.template import (REFERENCE_CELL, STDCELL_GDS, TEMPLATE, compare_template, contact_row,
                           highest, overhang, rail_extent, read_gds_rects, read_kit_template,
                           read_lef_macro, read_lef_site, span)

CASES = Path(__file__).parent / "cases" / "template"


@pytest.fixture(scope="module")
def kit():
    root = kit_path()
    print(f"reading row template of {root}")
    return read_kit_template(root)


# Committed constants
def test_template_matches_kit(kit):
    problems = compare_template(TEMPLATE, kit)
    print(f"compared {len(TEMPLATE)} values, {len(problems)} problems")
    assert sorted(kit) == sorted(TEMPLATE)
    assert problems == []


def test_value_past_kit_reported(kit):
    values = dict(TEMPLATE, SITE_WIDTH=TEMPLATE["SITE_WIDTH"] + 0.005,
                  VDD_RAIL_Y=(TEMPLATE["VDD_RAIL_Y"][0], TEMPLATE["VDD_RAIL_Y"][1] + 0.005),
                  SITE_NAME="CoreSiteX")
    problems = compare_template(values, kit)
    print("\n".join(problems))
    assert [problem.split(":")[0] for problem in problems] == ["SITE_NAME", "SITE_WIDTH", "VDD_RAIL_Y"]


def test_reference_cell_units():
    rects, dbu = read_gds_rects(kit_path() / STDCELL_GDS, REFERENCE_CELL)
    print(f"{REFERENCE_CELL}: dbu {dbu}, {len(rects)} layers")
    assert dbu == DBU
    assert LAYERS["prBoundary"] in rects


# LEF reading
def test_lef_site():
    assert read_lef_site(CASES / "rails.lef", "CoreSite") == (0.48, 3.78)


def test_lef_rails_either_order():
    extents = []
    for name in ("rails_low_first", "rails_high_first"):
        macro = read_lef_macro(CASES / "rails.lef", name)
        width, height = macro["size"]
        vdd = [rect[1:] for rect in macro["pins"]["VDD"]["rects"]]
        vss = [rect[1:] for rect in macro["pins"]["VSS"]["rects"]]
        extents.append((rail_extent(vdd, width, height), rail_extent(vss, width, 0.0)))
        print(f"{name}: VDD {extents[-1][0]}, VSS {extents[-1][1]}")
    assert extents[0] == extents[1] == ((3.56, 4.0), (-0.22, 0.22))


# Shape picking
def test_rail_extent_either_order():
    slabs = [(0, -0.22, 1.44, 0.1), (0, 0.1, 1.44, 0.22), (0.33, 0.22, 0.59, 1.21)]
    assert rail_extent(slabs, 1.44, 0.0) == (-0.22, 0.22)
    assert rail_extent(slabs[::-1], 1.44, 0.0) == (-0.22, 0.22)
    with pytest.raises(ValueError, match="no full-width shape"):
        rail_extent(slabs[2:], 1.44, 0.0)


def test_nwell_span_either_order():
    first = (-0.24, 1.75, 1.0, 4.0)
    second = (0.5, 1.9, 1.68, 4.17)
    assert span([first, second]) == span([second, first]) == (-0.24, 1.75, 1.68, 4.17)
    assert overhang([first, second], 1.44) == overhang([second, first], 1.44) == 0.24
    with pytest.raises(ValueError, match="unequal overhang"):
        overhang([(-0.24, 1.75, 1.6, 4.17)], 1.44)


def test_upper_psd_either_order():
    lower = (-0.07, -0.18, 1.51, 0.18)
    upper = (-0.07, 1.76, 1.51, 3.60)
    assert highest([lower, upper]) == highest([upper, lower]) == upper


def test_tie_contacts_either_order():
    contacts = [(x - 0.08, -0.08, x + 0.08, 0.08) for x in (0.24, 0.72, 1.2)]
    contacts.append((0.4, 1.0, 0.56, 1.16))
    assert contact_row(contacts, 0.0) == contact_row(contacts[::-1], 0.0) == (0.48, 0.24, 0.16)
    with pytest.raises(ValueError, match="no single pitch"):
        contact_row(contacts[:3] + [(1.72, -0.08, 1.88, 0.08)], 0.0)


# Bad input
def test_rect_missing_number_raises():
    with pytest.raises(ValueError, match="unreadable RECT"):
        read_lef_macro(CASES / "rect_missing_number.lef", "short_rect")


def test_missing_site_raises():
    with pytest.raises(ValueError, match="no SITE CoreSite"):
        read_lef_site(CASES / "no_site.lef", "CoreSite")
    with pytest.raises(ValueError, match="has no SIZE"):
        read_lef_site(CASES / "site_without_size.lef", "CoreSite")


def test_missing_macro_raises():
    with pytest.raises(ValueError, match="no MACRO rails_absent"):
        read_lef_macro(CASES / "no_macro.lef", "rails_absent")


def test_missing_file_raises():
    with pytest.raises(FileNotFoundError, match="absent.lef"):
        read_lef_site(CASES / "absent.lef", "CoreSite")
    with pytest.raises(FileNotFoundError, match="absent.gds"):
        read_gds_rects(CASES / "absent.gds", REFERENCE_CELL)
    with pytest.raises(FileNotFoundError, match="sg13g2_stdcell.lef"):
        read_kit_template(CASES)


def test_wrong_kit_fails():
    with pytest.raises(FileNotFoundError, match="PDK 'nokit' not found"):
        kit_path("nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        read_kit_template(kit_path().parent / "nokit")
