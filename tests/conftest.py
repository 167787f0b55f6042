from pathlib import Path

import pytest

SIZING_TABLES = Path(__file__).resolve().parents[1] / "build" / "tables"


@pytest.fixture(scope="session")
def tables():
    """The tables that make tables builds for the sizing; make pytest builds them first, and without them
    the fast model can't run, which is a failure."""
    if not any(SIZING_TABLES.glob("sg13_lv_nmos_*.npz")):
        pytest.fail(f"{SIZING_TABLES} holds no tables: run make tables")
    return SIZING_TABLES


@pytest.fixture(scope="session")
def tia_gds(tmp_path_factory):
    """tia drawn afresh from the record, as make views draws it."""
    from cicala.layout import top

    folder = tmp_path_factory.mktemp("views")
    top.write(Path(__file__).resolve().parents[1] / "designs" / "tia150.sized.toml", folder)
    return folder / "tia.gds"
