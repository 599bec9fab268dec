import pytest

from harvest.datasheet import DatasheetError, read_params, reservoir_level


def write(tmp_path, text):
    path = tmp_path / "gotjoule_params.svh"
    path.write_text(text)
    return path


# The core gives 2 uA at 0 V falling to 0 at 2 V (1 uA/V); the idle load is a flat 0.5 uA, so the
# reservoir settles where 2 - v = 0.5, at 1.5 V. A second power gives twice the current: 4 - 2v = 0.5,
# at 1.75 V.
TABLES = """
localparam int CORE_POWERS = 2;
localparam int CORE_POINTS = 3;
real core_power_dbm [0:CORE_POWERS-1] = '{-14.0, -10.0};
real core_vrect [0:CORE_POINTS-1] = '{0.0, 1.0, 2.0};
real core_current [0:CORE_POWERS-1][0:CORE_POINTS-1] = '{'{2.0e-6, 1.0e-6, 0.0}, '{4.0e-6, 2.0e-6, 0.0}};
real idle_vrect [0:1] = '{0.0, 2.0};
real idle_current [0:1] = '{0.5e-6, 0.5e-6};
real ldu1_v_on = 1.1;
"""


def test_reservoir_level_where_core_meets_load(tmp_path):
    params = read_params(write(tmp_path, TABLES))
    assert reservoir_level(params, 0) == pytest.approx(1.5)
    assert reservoir_level(params, 1) == pytest.approx(1.75)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_params(write(tmp_path, TABLES.replace("real idle_current", "real other_current")))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DatasheetError):
        read_params(tmp_path / "none.svh")
