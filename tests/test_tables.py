# -----------------------------------------------------------------------------
# test_tables.py    Lookup cases for alloq.tables
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from alloq.tables import TableError, at_gm_id, cell_delay, load

CASES = Path(__file__).resolve().parent / "cases"
DEVICE = CASES / "tables_lv_nmos.csv"
CELLS = CASES / "tables_cells.csv"


def test_load_keeps_one_corner():
    table = load(DEVICE, corner="tt")
    assert table["l_um"].size == 9
    assert set(table["corner"]) == {"tt"}
    assert load(DEVICE, corner="ss")["l_um"].size == 2


def test_lookup_between_points():
    point = at_gm_id(load(DEVICE, corner="tt"), 0.13, 10)
    assert point["vgs"] == pytest.approx(0.55)
    assert point["id_per_um"] == pytest.approx(1.5e-5)
    assert point["ft_ghz"] == pytest.approx(20)
    assert point["cgg_ff_per_um"] == pytest.approx(1.35)
    assert point["vdsat"] == pytest.approx(0.155)


def test_lookup_skips_weak_inversion_fold():
    point = at_gm_id(load(DEVICE, corner="tt"), 0.13, 19)
    assert point["vgs"] == pytest.approx(0.325)
    assert point["id_per_um"] == pytest.approx(1.75e-6)


def test_lookup_by_length_and_corner():
    assert at_gm_id(load(DEVICE, corner="tt"), 0.5, 10)["id_per_um"] == pytest.approx(5e-6)
    assert at_gm_id(load(DEVICE, corner="ss"), 0.13, 14)["id_per_um"] == pytest.approx(1.1e-5)


@pytest.mark.parametrize("length, gm_id", [(0.13, 21), (0.13, 3), (0.2, 10)])
def test_lookup_outside_table(length, gm_id):
    with pytest.raises(TableError):
        at_gm_id(load(DEVICE, corner="tt"), length, gm_id)


def test_lookup_needs_one_corner():
    with pytest.raises(TableError):
        at_gm_id(load(DEVICE), 0.13, 10)


def test_cell_delay_by_edge():
    cells = load(CELLS)
    assert cell_delay(cells, "sg13g2_inv_1", "rise") == 70
    assert cell_delay(cells, "sg13g2_inv_1", "fall") == 90
    with pytest.raises(TableError):
        cell_delay(cells, "sg13g2_inv_2", "rise")


@pytest.mark.parametrize("text", [
    "",
    "# comment only\nl_um,vgs\n",
    "l_um,vgs,gm_id\n0.13,0.5\n",
    "l_um,vgs,gm_id\n0.13,0.5,nan\n",
])
def test_load_garbled(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        load(path)


def test_load_missing_file_and_corner(tmp_path):
    with pytest.raises(TableError):
        load(tmp_path / "absent.csv")
    with pytest.raises(TableError):
        load(DEVICE, corner="ff")
    with pytest.raises(TableError):
        load(CELLS, corner="tt")
