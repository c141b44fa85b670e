import pytest

import klayout.db as db

from footprint import FootprintError, gds_boundary, judge

LIMITS = """
[[spec]]
name = "demo_area"
figure = "demo_cell.area_um2"
max = 10.89
unit = "um2"

[[spec]]
name = "demo_delay"
figure = "cmp_demo.delay_ratio"
max = 1.1
"""


def lef(width, height=3.78, name="demo_cell"):
    return f"VERSION 5.8 ;\nMACRO {name} ;\n  CLASS CORE ;\n  SIZE {width:.3f} BY {height:.3f} ;\nEND {name}\n"


def gds(path, width_nm, height_nm=3780, name="demo_cell", boundary=(189, 4), outline=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for box in outline or [db.Box(0, 0, width_nm, height_nm)]:
        cell.shapes(layout.layer(*boundary)).insert(box)
    cell.shapes(layout.layer(31, 0)).insert(db.Box(-240, 1750, width_nm + 240, height_nm + 390))
    layout.write(str(path))


TEMPLATE = "[layers]\nprBoundary = [189, 4]\n"


@pytest.fixture
def files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS)
    (tmp_path / "template.toml").write_text(TEMPLATE)
    return tmp_path, str(limits)


def template(tmp_path):
    return str(tmp_path / "template.toml")


def run(tmp_path, limits, width_nm, lef_width=None, **gds_options):
    lef_path, gds_path = tmp_path / "demo.lef", tmp_path / "demo.gds"
    lef_path.write_text(lef((lef_width if lef_width is not None else width_nm) / 1000))
    gds(gds_path, width_nm, **gds_options)
    return judge(limits, "demo_area", str(lef_path), str(gds_path), template(tmp_path))


def test_six_sites_pass(files):
    verdict, line = run(*files, 2880)
    assert verdict == "pass" and "10.8864" in line


def test_just_past_the_limit_fails(files):
    # 2.885 x 3.78 = 10.905 um2
    assert run(*files, 2885)[0] == "fail"


def test_one_nm_wider_fails(files):
    verdict, line = run(*files, 2881)
    assert verdict == "fail" and "10.8902" in line


def test_wells_past_the_outline_do_not_count(tmp_path):
    path = tmp_path / "demo.gds"
    gds(path, 2880)

    # NWell sets the cell extent
    layout = db.Layout()
    layout.read(str(path))
    assert layout.cell("demo_cell").dbbox() == db.DBox(-0.24, 0, 3.12, 4.17)
    assert gds_boundary(str(path), "demo_cell", (189, 4)) == pytest.approx((2.88, 3.78))


def test_lef_and_gds_must_agree(files):
    with pytest.raises(FootprintError, match="differs"):
        run(*files, 2880, lef_width=2400)


def test_lef_and_gds_heights_must_agree(files):
    with pytest.raises(FootprintError, match=r"LEF SIZE 2\.88 x 3\.78 um differs from prBoundary 2\.88 x 3\.4 um"):
        run(*files, 2880, height_nm=3400)


@pytest.mark.parametrize(
    "outline",
    [
        [db.Box(480, 0, 3360, 3780)],
        [db.Box(0, -390, 2880, 3390)],
    ],
    ids=["shifted right", "shifted down"],
)
def test_boundary_off_the_origin_fails(files, outline):
    with pytest.raises(FootprintError, match="prBoundary of demo_cell does not start at the origin"):
        run(*files, 2880, outline=outline)


@pytest.mark.parametrize(
    "outline",
    [
        [db.Box(0, 0, 1000, 3780), db.Box(1880, 0, 2880, 3780)],
        [db.Box(0, 0, 2880, 1890), db.Box(0, 1890, 1440, 3780)],
    ],
    ids=["two boxes apart", "L shape"],
)
def test_boundary_that_is_no_rectangle_fails(files, outline):
    # the bounding box of either outline is 2.88 x 3.78 at the origin
    with pytest.raises(FootprintError, match="prBoundary of demo_cell is not one rectangle"):
        run(*files, 2880, outline=outline)


def test_missing_boundary_fails(files):
    with pytest.raises(FootprintError, match="prBoundary"):
        run(*files, 2880, boundary=(189, 0))


@pytest.mark.parametrize("size", ["two BY 3.78", "2.8.8 BY 3.78", "2.88 BY 3.78.1"])
def test_garbled_lef_fails(files, size):
    tmp_path, limits = files
    (tmp_path / "demo.lef").write_text(f"MACRO demo_cell ;\n  SIZE {size} ;\nEND demo_cell\n")
    gds(tmp_path / "demo.gds", 2880)
    with pytest.raises(FootprintError, match="no SIZE"):
        judge(limits, "demo_area", str(tmp_path / "demo.lef"), str(tmp_path / "demo.gds"), template(tmp_path))


def test_missing_files_fail(files):
    tmp_path, limits = files
    with pytest.raises(FootprintError):
        judge(limits, "demo_area", str(tmp_path / "none.lef"), str(tmp_path / "none.gds"), template(tmp_path))
    with pytest.raises(FootprintError):
        judge(str(tmp_path / "none.toml"), "demo_area", "x.lef", "x.gds", template(tmp_path))


def test_template_without_boundary_fails(files):
    tmp_path, limits = files
    (tmp_path / "template.toml").write_text("[layers]\nNWell = [31, 0]\n")
    with pytest.raises(FootprintError, match="no prBoundary layer"):
        run(tmp_path, limits, 2880)


def test_rows_that_are_no_area_fail(files):
    tmp_path, limits = files
    with pytest.raises(FootprintError, match="not a numeric maximum"):
        judge(limits, "demo_delay", "x.lef", "x.gds", template(tmp_path))
    with pytest.raises(FootprintError, match="no single spec row"):
        judge(limits, "nokit_area", "x.lef", "x.gds", template(tmp_path))


def test_row_with_a_garbled_maximum_fails(files):
    tmp_path, limits = files
    (tmp_path / "limits.toml").write_text(LIMITS.replace("max = 10.89", 'max = "10.89"'))
    with pytest.raises(FootprintError, match="not a numeric maximum"):
        run(tmp_path, limits, 2880)
