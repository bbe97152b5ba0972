import pytest

from kawa.__main__ import cell_names

from conftest import ROOT


def project(tmp_path, config, cells=("kawa_one",)):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "kawa_carry.toml").write_text(config)
    for name in cells:
        (tmp_path / "cells" / name).mkdir(parents=True)
        (tmp_path / "cells" / name / f"{name}.cdl").write_text("")
    return tmp_path


def test_library_list_is_the_configuration():
    assert "kawa_xor2tg_1" in cell_names(ROOT)


def test_listed_cells_in_order(tmp_path):
    root = project(tmp_path, '[library]\ncells = ["kawa_two", "kawa_one"]\n', ("kawa_one", "kawa_two"))
    assert cell_names(root) == ["kawa_two", "kawa_one"]


def test_cell_without_schematic_fails(tmp_path):
    root = project(tmp_path, '[library]\ncells = ["kawa_one", "kawa_none"]\n')
    with pytest.raises(SystemExit, match="kawa_none"):
        cell_names(root)


@pytest.mark.parametrize("config", ['[library]\ncells = ["kawa_one"\n', "[bench]\nname = 'x'\n", ""])
def test_garbled_or_missing_list_fails(tmp_path, config):
    root = project(tmp_path, config)
    with pytest.raises(SystemExit, match="no list of cells"):
        cell_names(root)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(SystemExit, match="no list of cells"):
        cell_names(tmp_path)
