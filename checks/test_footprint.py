import pytest

import klayout.db as db

from footprint import FootprintError, judge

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


def gds(path, width_nm, height_nm=3780, name="demo_cell", boundary=(189, 4)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*boundary)).insert(db.Box(0, 0, width_nm, height_nm))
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


def test_wells_past_the_outline_do_not_count(files):
    verdict, line = run(*files, 2880)
    assert "2.88 x 3.78" in line


def test_lef_and_gds_must_agree(files):
    with pytest.raises(FootprintError, match="differs"):
        run(*files, 2880, lef_width=2400)


def test_missing_boundary_fails(files):
    with pytest.raises(FootprintError, match="prBoundary"):
        run(*files, 2880, boundary=(189, 0))


def test_garbled_lef_fails(files):
    tmp_path, limits = files
    (tmp_path / "demo.lef").write_text("MACRO demo_cell ;\n  SIZE two BY 3.78 ;\nEND demo_cell\n")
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
    with pytest.raises(FootprintError, match="not a maximum"):
        judge(limits, "demo_delay", "x.lef", "x.gds", template(tmp_path))
    with pytest.raises(FootprintError, match="no single spec row"):
        judge(limits, "nokit_area", "x.lef", "x.gds", template(tmp_path))
