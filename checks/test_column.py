import pytest

from column import judge, main
from footprint import FootprintError

TEMPLATE = "[site]\nwidth = 0.48\n\n[column]\nsites = 14\n"


def lef(tmp_path, name, width):
    path = tmp_path / f"{name}.lef"
    path.write_text(f"VERSION 5.8 ;\nMACRO {name}\n  CLASS CORE ;\n  SIZE {width:.3f} BY 3.780 ;\nEND {name}\n")
    return str(path)


@pytest.fixture
def template(tmp_path):
    path = tmp_path / "template.toml"
    path.write_text(TEMPLATE)
    return str(path)


@pytest.mark.parametrize("latch, leaf, verdict", [(6, 7, "pass"), (7, 7, "pass"), (8, 7, "fail"), (7, 8, "fail")])
def test_column_at_and_past_its_sites(tmp_path, template, latch, leaf, verdict):
    found, line = judge(template, [lef(tmp_path, "latch", latch * 0.48), lef(tmp_path, "leaf", leaf * 0.48)])
    assert found == verdict
    assert f"latch {latch} + leaf {leaf} = {latch + leaf} sites (at most 14)" in line


def test_width_off_the_site_grid_fails(tmp_path, template):
    with pytest.raises(FootprintError, match="not a whole number"):
        judge(template, [lef(tmp_path, "latch", 2.9), lef(tmp_path, "leaf", 3.36)])


def test_missing_lef_or_macro_fails(tmp_path, template):
    with pytest.raises(FootprintError):
        judge(template, [str(tmp_path / "absent.lef"), lef(tmp_path, "leaf", 3.36)])
    other = lef(tmp_path, "other", 2.88)
    renamed = tmp_path / "latch.lef"
    renamed.write_text(open(other).read())
    with pytest.raises(FootprintError, match="no MACRO latch"):
        judge(template, [str(renamed), lef(tmp_path, "leaf", 3.36)])


@pytest.mark.parametrize("text", ["[site]\nwidth = 0.48\n", "[site]\nwidth = 0.48\n[column]\nsites = 14.5\n",
                                  "[site]\nwidth = 0.48\n[column]\nsites = 0\n", "[site\n"])
def test_garbled_template_fails(tmp_path, text):
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(FootprintError):
        judge(str(path), [lef(tmp_path, "latch", 2.88), lef(tmp_path, "leaf", 3.36)])


def test_exit_codes(tmp_path, template, capsys):
    assert main([lef(tmp_path, "latch", 2.88), lef(tmp_path, "leaf", 3.36), "--template", template]) == 0
    assert main([lef(tmp_path, "latch", 3.84), lef(tmp_path, "leaf", 3.36), "--template", template]) == 1
    assert main([lef(tmp_path, "latch", 2.88), "--template", template]) == 2
    assert "at least two slices" in capsys.readouterr().err
