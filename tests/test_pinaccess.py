"""Tests of the pin access check"""

import subprocess
import sys
from pathlib import Path

import pytest

from flow.pinaccess import PinAccessError, check, open_column

ROOT = Path(__file__).resolve().parents[1]

# A macro 2 um by 3.78 um with pin A at x 1.0 to 1.2, y 0.4 to 1.4 and pin Z on Metal2 only
LEF = """
MACRO cellx
  CLASS CORE ;
  SIZE 2 BY 3.78 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.0 0.4 1.2 1.4 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.1 0.4 0.3 1.4 ;
    END
  END Z
END cellx
"""


def design(routing, orientation="N", pin="A", units=1000):
    """A DEF with u1 of cellx at (10 um, 20 um) and one net n1 from the port p to pin of u1."""
    return f"""VERSION 5.8 ;
UNITS DISTANCE MICRONS {units} ;
COMPONENTS 1 ;
    - u1 cellx + PLACED ( 10000 20000 ) {orientation} ;
END COMPONENTS
NETS 1 ;
    - n1 ( PIN p ) ( u1 {pin} ) + USE SIGNAL
{routing} ;
END NETS
END DESIGN
"""


# Pin A of u1 placed N spans x 11000 to 11200 and y 20400 to 21400
CLEAN = """      + ROUTED Metal2 ( 11100 21000 ) ( * 25000 )
      NEW Metal2 ( 11100 25000 ) Via2_YX
      NEW Metal1 ( 11100 21000 ) Via1_YY"""


def one(routing, **keys):
    results = check(design(routing, **keys), LEF, "cellx", ["A"])
    assert len(results) == 1
    return results[0]


def test_vertical_metal2_onto_the_pin_passes():
    print("pinaccess: clean access")
    result = one(CLEAN)
    assert (result["access"], result["stacked"], result["jogs"]) == (1, 0, 0)


def test_stacked_via_is_counted():
    print("pinaccess: Via2 on the access via")
    result = one("""      + ROUTED Metal3 ( 11100 21000 ) ( 15000 * )
      NEW Metal2 ( 11100 21000 ) Via2_YX
      NEW Metal1 ( 11100 21000 ) Via1_YY""")
    assert result["stacked"] == 1


def test_wrong_way_jog_is_counted_from_one_dbu():
    print("pinaccess: horizontal Metal2 of 1 dbu, and a point that is no jog")
    result = one("""      + ROUTED Metal2 ( 11099 21000 ) ( 11100 * )
      NEW Metal2 ( 11099 21000 ) ( * 25000 )
      NEW Metal2 ( 11099 25000 ) Via2_YX
      NEW Metal1 ( 11100 21000 ) Via1_YY""")
    assert result["jogs"] == 1 and result["jog_um"] == pytest.approx(0.001)
    result = one("""      + ROUTED Metal2 ( 11100 21000 ) ( * * )
      NEW Metal2 ( 11100 21000 ) ( * 25000 )
      NEW Metal2 ( 11100 25000 ) Via2_YX
      NEW Metal1 ( 11100 21000 ) Via1_YY""")
    assert result["jogs"] == 0


def test_jog_behind_a_via_belongs_to_another_access():
    print("pinaccess: a horizontal Metal2 past the next via is not counted")
    result = one("""      + ROUTED Metal2 ( 11100 21000 ) ( * 25000 )
      NEW Metal2 ( 11100 25000 ) Via2_YX
      NEW Metal2 ( 11100 25000 ) ( 13000 * )
      NEW Metal1 ( 11100 21000 ) Via1_YY""")
    assert result["jogs"] == 0


def test_via_on_the_pin_edge_lands_and_one_dbu_outside_does_not():
    print("pinaccess: Via1 on the edge and 1 dbu past it")
    assert one(CLEAN.replace("11100", "11200"))["access"] == 1
    with pytest.raises(PinAccessError, match="no Via1"):
        one(CLEAN.replace("11100", "11201"))


def test_flipped_instance_moves_the_pin():
    print("pinaccess: FS and S orientations")
    # FS mirrors y: pin A spans y 22380 to 23380
    flipped = CLEAN.replace("21000", "23000")
    assert one(flipped, orientation="FS")["access"] == 1
    with pytest.raises(PinAccessError, match="no Via1"):
        one(flipped, orientation="N")
    # S also mirrors x: pin A spans x 10800 to 11000
    assert one(flipped.replace("11100", "10900"), orientation="S")["access"] == 1


def test_garbled_or_missing_input_fails():
    print("pinaccess: garbled and missing inputs")
    with pytest.raises(PinAccessError, match="unparsed routing token"):
        one(CLEAN.replace("Via1_YY", "SHAPE"))
    with pytest.raises(PinAccessError, match="UNITS"):
        check(design(CLEAN).replace("UNITS DISTANCE MICRONS 1000 ;", ""), LEF, "cellx", ["A"])
    with pytest.raises(PinAccessError, match="orientation E"):
        one(CLEAN, orientation="E")
    with pytest.raises(PinAccessError, match="on no net"):
        one(CLEAN, pin="B")
    with pytest.raises(PinAccessError, match="no Metal1 shape"):
        check(design(CLEAN), LEF, "cellx", ["Z"])
    with pytest.raises(PinAccessError, match="no macro"):
        check(design(CLEAN), LEF, "celly", ["A"])
    with pytest.raises(PinAccessError, match="places no"):
        check(design(CLEAN).replace("cellx +", "celly +"), LEF, "cellx", ["A"])
    with pytest.raises(PinAccessError, match="RECT"):
        one(CLEAN + "\n      NEW Metal2 ( 11100 21000 ) RECT ( -100 0 100 )")


def test_patch_rectangle_is_read():
    print("pinaccess: RECT patch")
    result = one(CLEAN + "\n      NEW Metal2 ( 11100 21000 ) RECT ( -100 0 100 340 )")
    assert result["jogs"] == 0


def test_command_fails_on_a_jog_and_on_a_missing_file(tmp_path):
    print("pinaccess: command line")
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    good, bad = tmp_path / "good.def", tmp_path / "bad.def"
    good.write_text(design(CLEAN))
    bad.write_text(design("""      + ROUTED Metal2 ( 11000 21000 ) ( 11100 * )
      NEW Metal2 ( 11000 21000 ) ( * 25000 )
      NEW Metal1 ( 11100 21000 ) Via1_YY"""))
    script = [sys.executable, str(ROOT / "flow" / "pinaccess.py")]
    for path, code in ((good, 0), (bad, 1), (tmp_path / "missing.def", 1)):
        run = subprocess.run(script + [str(path), "--lef", str(lef), "--cell", "cellx", "--pins", "A"],
                             capture_output=True, text=True)
        assert run.returncode == code, run.stdout + run.stderr
    assert "PASS" in subprocess.run(script + [str(good), "--lef", str(lef), "--cell", "cellx", "--pins", "A"],
                                    capture_output=True, text=True).stdout


def obstructed(lef, rect):
    """The test macro with one Metal2 obstruction."""
    x0, y0, x1, y1 = rect
    return lef.replace("END cellx", f"  OBS\n    LAYER Metal2 ;\n      RECT {x0} {y0} {x1} {y1} ;\n  END\nEND cellx")


def test_open_column_is_where_a_via_fits():
    print("pinaccess: open column of a pin without Metal2 around it")
    # A Via1 of 0.19 um with 0.01 um of Metal1 each side needs a pin of 0.21 um
    just = LEF.replace("RECT 1.0 0.4 1.2 1.4", "RECT 1.0 0.4 1.21 1.4")
    assert open_column(just, "cellx", "A") == [(1.105, 1.105)]
    narrow = LEF.replace("RECT 1.0 0.4 1.2 1.4", "RECT 1.0 0.4 1.205 1.4")
    assert open_column(narrow, "cellx", "A") == []


def test_open_column_keeps_metal2_space_on_both_sides():
    print("pinaccess: Metal2 obstruction left and right of the pin")
    wide = LEF.replace("RECT 1.0 0.4 1.2 1.4", "RECT 1.0 0.4 1.6 1.4")
    # Vias fit at 1.105 to 1.495 um; a wire there spans 0.1 um each side and keeps M2.b of 0.21 um
    assert open_column(obstructed(wide, (0.5, 0.0, 0.795, 3.78)), "cellx", "A") == [(1.105, 1.495)]
    assert open_column(obstructed(wide, (0.5, 0.0, 0.8, 3.78)), "cellx", "A") == [(1.11, 1.495)]
    assert open_column(obstructed(wide, (1.805, 0.0, 1.9, 3.78)), "cellx", "A") == [(1.105, 1.495)]
    assert open_column(obstructed(wide, (1.8, 0.0, 1.9, 3.78)), "cellx", "A") == [(1.105, 1.49)]
    # Metal2 over the pin, at any height, closes the column
    assert open_column(obstructed(wide, (1.3, 0.0, 1.32, 3.78)), "cellx", "A") == []
    assert open_column(obstructed(wide, (1.0, 3.0, 1.6, 3.2)), "cellx", "A") == []


def test_open_column_fails_without_the_pin():
    print("pinaccess: open column of a missing pin")
    with pytest.raises(PinAccessError, match="no Metal1 shape"):
        open_column(LEF, "cellx", "Z")
    with pytest.raises(PinAccessError, match="no macro"):
        open_column(LEF, "celly", "A")


@pytest.mark.parametrize("cell, pin, width", [("padl_xor2_1", "A", 0.1), ("padl_xor2_1", "A_N", 0.1),
                                              ("padl_ccs_1", "S", 0.0), ("padl_ccs_1", "S_N", 0.0)])
def test_select_pins_have_open_metal2(cell, pin, width):
    print(f"pinaccess: {cell} {pin} in lef/padl.lef")
    spans = open_column((ROOT / "lef" / "padl.lef").read_text(), cell, pin)
    assert spans and max(high - low for low, high in spans) >= width


def test_figures_only_fails_where_the_check_cannot_run(tmp_path):
    print("pinaccess: --figures")
    lef = tmp_path / "cells.lef"
    lef.write_text(LEF)
    jogged = tmp_path / "jogged.def"
    jogged.write_text(design("""      + ROUTED Metal2 ( 11000 21000 ) ( 11100 * )
      NEW Metal2 ( 11000 21000 ) ( * 25000 )
      NEW Metal1 ( 11100 21000 ) Via1_YY"""))
    script = [sys.executable, str(ROOT / "flow" / "pinaccess.py"), "--lef", str(lef), "--cell", "cellx",
              "--pins", "A", "--figures"]
    run = subprocess.run(script + [str(jogged)], capture_output=True, text=True)
    assert run.returncode == 0 and "1 by a wrong-way Metal2 wire" in run.stdout
    assert subprocess.run(script + [str(tmp_path / "missing.def")], capture_output=True).returncode == 1
