import importlib.util
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

GRID = 1e-6


def build(extra, base=True):
    # the base holds an ntap and a PMOS diffusion in one n-well and a small Metal1 pad:
    # neither is N+ outside a well nor a substrate tie, and the pad is not wide
    shapes = {}
    if base:
        shapes = {"NWell": [(-100, -100, -80, -80)], "Activ": [(-98, -98, -96, -96), (-90, -90, -88, -88)],
                  "pSD": [(-90.5, -90.5, -87.5, -87.5)], "Metal1": [(-99, -99, -98.8, -98.8)]}
    for name, boxes in extra.items():
        shapes.setdefault(name, []).extend(boxes)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for name, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[name])
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    return layout


def measured(extra):
    return {result["rule"]: result for result in rules.measure(build(extra))}


def tie_and_nplus(tie, nplus):
    return {"Activ": [tie, nplus], "pSD": [tie]}


def write(layout, path):
    layout.write(str(path))
    return str(path)


# layer numbers

def test_layer_numbers_match_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = properties.read_text()
    kit = {name: (int(layer), int(datatype)) for name, layer, datatype in
           re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)}
    for name, numbers in rules.LAYERS.items():
        kit_name = name.replace(":", ".") if ":" in name else name + ".drawing"
        assert kit[kit_name] == numbers, name


# LU.b

@pytest.mark.parametrize("far, margin", [(19.9, 0.1), (20.1, -0.1)])
def test_latchup_box_each_side(far, margin):
    result = measured(tie_and_nplus((-1, 0, 0, 1), (far - 1, 0, far, 1)))["LU.b"]
    assert result["value"] == pytest.approx(far, abs=0.002)
    assert result["margin"] == pytest.approx(margin, abs=0.002)
    assert result["at"][0] == pytest.approx(far, abs=0.01)


def test_latchup_is_euclidean():
    # far corner 12 um across and 15.9 um up from the tie's corner
    result = measured(tie_and_nplus((0, 0, 1, 1), (12, 15.9, 13, 16.9)))["LU.b"]
    assert result["value"] == pytest.approx((12**2 + 15.9**2) ** 0.5, abs=0.003)
    assert result["margin"] > 0


@pytest.mark.parametrize("size, distance", [(40, 19.0), (60, 29.0)])
def test_latchup_interior_of_ring(size, distance):
    # N+ fills the hole of a tie ring, so its edges touch the ties and only its centre is far
    ring = [(0, 0, size, 1), (0, size - 1, size, size), (0, 0, 1, size), (size - 1, 0, size, size)]
    layout = {"Activ": [(0, 0, size, size)], "pSD": ring}
    result = measured(layout)["LU.b"]
    assert result["value"] == pytest.approx(distance, abs=0.002)
    assert result["margin"] == pytest.approx(20 - distance, abs=0.002)
    assert result["at"] == pytest.approx((size / 2, size / 2), abs=0.05)


def test_latchup_wells():
    # the base's ntap and PMOS diffusion are no N+ outside a well
    assert measured({})["LU.b"]["value"] is None

    # p+ inside the n-well is no tie
    result = measured({"Activ": [(-70, -90, -69, -89)]})["LU.b"]
    assert result["value"] == float("inf") and result["margin"] == -float("inf")

    # N+ under nSD:block is not N+
    blocked = tie_and_nplus((-1, 0, 0, 1), (30, 0, 31, 1))
    blocked["nSD:block"] = [(29, -1, 32, 2)]
    assert measured(blocked)["LU.b"]["value"] is None


# wide-line spacing

def neighbour_pair(layer, width, space, run, length=20, neighbour_width=0.2):
    return {layer: [(0, 0, length, width), (0, width + space, run, width + space + neighbour_width)]}


@pytest.mark.parametrize("space, margin", [(0.21, -0.01), (0.23, 0.01)])
def test_metal1_wide_each_side(space, margin):
    results = measured(neighbour_pair("Metal1", 0.31, space, 5))
    assert results["M1.e"]["value"] == pytest.approx(space, abs=GRID)
    assert results["M1.e"]["margin"] == pytest.approx(margin, abs=GRID)
    assert results["M1.e"]["at"][1] == pytest.approx(0.31 + space / 2, abs=GRID)
    assert results["M1.f"]["none"] == "none drawn"
    assert results["M2.e"]["none"] == "none drawn"


@pytest.mark.parametrize("run, counted", [(1.0, False), (1.01, True)])
def test_metal1_run(run, counted):
    result = measured(neighbour_pair("Metal1", 0.31, 0.21, run))["M1.e"]
    if counted:
        assert result["value"] == pytest.approx(0.21, abs=GRID)
    else:
        assert result["value"] is None and result["none"] is None


def test_narrow_lines_do_not_count():
    # lines exactly 0.3 um wide are not wide, so their 0.19 um space is not this rule's
    layout = neighbour_pair("Metal1", 0.3, 0.19, 20, neighbour_width=0.3)
    assert measured(layout)["M1.e"]["none"] == "none drawn"

    # a wide line elsewhere sets the figure, not the narrow pair
    layout["Metal1"] += [(0, 10, 20, 10.31), (0, 10.81, 20, 11.01)]
    assert measured(layout)["M1.e"]["value"] == pytest.approx(0.5, abs=GRID)

    # a wide head on a narrow line counts only beside the head
    layout = {"Metal1": [(0, 0, 0.8, 0.31), (0.8, 0, 20, 0.2), (0, 0.4, 20, 0.6)]}
    assert measured(layout)["M1.e"]["value"] is None


def test_wide_lines_facing_and_notch():
    results = measured({"Metal2": [(0, 0, 20, 0.4), (0, 0.62, 20, 1.02)]})
    assert results["M2.e"]["value"] == pytest.approx(0.22, abs=GRID)
    assert results["M2.e"]["margin"] == pytest.approx(-0.02, abs=GRID)

    # two wide arms of one polygon
    results = measured({"Metal3": [(0, 0, 20, 0.5), (0, 0, 0.5, 1.2), (0, 0.7, 20, 1.2)]})
    assert results["M3.e"]["value"] == pytest.approx(0.2, abs=GRID)


@pytest.mark.parametrize("space, margin", [(0.59, -0.01), (0.61, 0.01)])
def test_metal2_very_wide_each_side(space, margin):
    results = measured(neighbour_pair("Metal2", 10.1, space, 15, neighbour_width=0.5))
    assert results["M2.f"]["value"] == pytest.approx(space, abs=GRID)
    assert results["M2.f"]["margin"] == pytest.approx(margin, abs=GRID)
    assert results["M2.e"]["margin"] == pytest.approx(space - 0.24, abs=GRID)


def test_metal2_very_wide_short_run():
    results = measured(neighbour_pair("Metal2", 10.1, 0.59, 10, neighbour_width=0.5))
    assert results["M2.f"]["value"] is None and results["M2.f"]["none"] is None
    assert results["M2.e"]["value"] == pytest.approx(0.59, abs=GRID)


@pytest.mark.parametrize("space, margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2_each_side(space, margin):
    result = measured(neighbour_pair("TopMetal2", 5.1, space, 55, length=60, neighbour_width=2))["TM2.bR"]
    assert result["value"] == pytest.approx(space, abs=GRID)
    assert result["margin"] == pytest.approx(margin, abs=GRID)


def test_topmetal2_not_wide():
    layout = neighbour_pair("TopMetal2", 5.0, 4.9, 55, length=60, neighbour_width=2)
    assert measured(layout)["TM2.bR"]["none"] == "none drawn"

    # not checked within inductors
    layout = neighbour_pair("TopMetal2", 5.1, 4.9, 55, length=60, neighbour_width=2)
    layout["IND"] = [(-1, -1, 61, 13)]
    assert measured(layout)["TM2.bR"]["none"] == "none drawn"


# cannot measure

@pytest.mark.parametrize("drop", ["Activ", "pSD", "NWell", "Metal1"])
def test_missing_layers(drop, tmp_path, capsys):
    shapes = {"NWell": [(0, 0, 5, 5)], "Activ": [(1, 1, 2, 2), (10, 0, 11, 1)],
              "pSD": [(9, -1, 12, 2)], "Metal1": [(0, 0, 1, 1)]}
    del shapes[drop]
    layout = build(shapes, base=False)
    with pytest.raises(rules.Unmeasurable):
        rules.measure(layout)
    assert rules.main(["rules", write(layout, tmp_path / "missing.gds")]) == 2
    assert "cannot measure" in capsys.readouterr().out


def test_missing_and_unreadable_file(tmp_path):
    assert rules.main(["rules", str(tmp_path / "none.gds")]) == 2
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(b"\x00\x06\x00\x02not a stream at all")
    assert rules.main(["rules", str(garbage)]) == 2


def test_main_exit_codes(tmp_path, capsys):
    passing = build({**tie_and_nplus((-1, 0, 0, 1), (18, 0, 19, 1)),
                     **neighbour_pair("Metal1", 0.31, 0.23, 5), "Metal2": [(0, 0, 20, 0.4)]})
    assert rules.main(["rules", write(passing, tmp_path / "pass.gds")]) == 0
    out = capsys.readouterr().out
    assert "rules: pass" in out
    assert re.search(r"^LU\.b .* 19\.000 um .* margin \+1\.000 ", out, re.M)
    assert re.search(r"^M1\.e .* 0\.230 um .* margin \+0\.010 ", out, re.M)
    assert re.search(r"^M2\.e .* none within 2\.4 um .* margin > 2\.160", out, re.M)
    assert re.search(r"^M3\.e .* none drawn ", out, re.M)

    failing = build({**neighbour_pair("Metal1", 0.31, 0.21, 5), "Activ": [(0, 5, 1, 6)]})
    assert rules.main(["rules", write(failing, tmp_path / "fail.gds")]) == 1
    out = capsys.readouterr().out
    assert "rules: fail LU.b M1.e" in out and "no tie at all" in out
