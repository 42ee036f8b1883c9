from pathlib import Path

import gdstk
import pytest

from layout import implants

ROOT = Path(__file__).resolve().parent.parent
LAYER = implants.LAYERS


def cell_file(folder, shapes, name="probe"):
    """A one-cell GDS of (layer, x0, y0, x1, y1) rectangles."""
    cell = gdstk.Cell(name)
    for layer, *box in shapes:
        number, datatype = LAYER[layer]
        cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def tap(implant, left=0.125, right=0.125, bottom=0.125, top=0.125, kind="tap"):
    """A 0.41 by 2 um tap or diffusion at the origin with its implant reaching the given distances past it."""
    return [(kind, 0.0, 0.0, 0.41, 2.0), (implant, -left, -bottom, 0.41 + right, 2.0 + top)]


def test_full_enclosure_is_clean(tmp_path):
    assert implants.misses(cell_file(tmp_path, tap("psdm"))) == []
    assert implants.misses(cell_file(tmp_path, tap("nsdm", kind="diff"))) == []


def test_flush_end_is_found_at_its_edge(tmp_path):
    found = implants.misses(cell_file(tmp_path, tap("psdm", top=0.0)))
    assert [(rule, round(x, 3), round(y, 3), enclosure) for rule, _, x, y, enclosure in found] == \
        [("psd.5", 0.205, 2.0, 0.0)]


def test_limit_is_inclusive_and_side_is_named(tmp_path):
    """0.12 um on the right misses, 0.125 um is the rule itself, and the miss is on the right, not the left."""
    found = implants.misses(cell_file(tmp_path, tap("psdm", right=0.12)))
    assert [(rule, round(x, 3), round(y, 3), round(enclosure, 3)) for rule, _, x, y, enclosure in found] == \
        [("psd.5", 0.41, 1.0, 0.12)]
    assert implants.misses(cell_file(tmp_path, tap("psdm", right=0.125, left=0.2))) == []


def test_n_rule_on_n_diffusion(tmp_path):
    found = implants.misses(cell_file(tmp_path, tap("nsdm", kind="diff", bottom=0.06)))
    assert [(rule, round(y, 3), round(enclosure, 3)) for rule, _, x, y, enclosure in found] == \
        [("nsd.5", 0.0, 0.06)]


def test_uncovered_part_is_a_miss(tmp_path):
    found = implants.misses(cell_file(tmp_path, tap("psdm", top=-0.5)))
    assert any(enclosure == 0.0 and round(y, 3) == 1.75 for _, _, _, y, enclosure in found)


def test_butting_edge_is_allowed(tmp_path):
    """A p tap butting an n diffusion: each implant stops at the shared edge."""
    shapes = [("tap", 0.0, 0.0, 0.41, 2.0), ("psdm", -0.125, -0.125, 0.41, 2.125),
              ("diff", 0.41, 0.0, 1.41, 2.0), ("nsdm", 0.41, -0.125, 1.535, 2.125)]
    assert implants.misses(cell_file(tmp_path, shapes)) == []


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(Exception):
        implants.misses(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n" * 8)
    with pytest.raises(Exception):
        implants.misses(garbled)
    assert implants.main([str(garbled)]) == 1
    assert implants.main([]) == 1


def test_drawn_core_meets_the_rule():
    """The cells that make layout draws; a missing cell fails, it is never skipped."""
    for name in ("slice", "adjuster"):
        path = ROOT / "build" / "gds" / f"{name}.gds"
        assert path.exists(), f"{path} missing: run make layout"
        assert implants.misses(path) == []
