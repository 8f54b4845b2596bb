# ------------------------------------------------------------------------
# conftest.py: one store of shared ngspice runs for each test session
# ------------------------------------------------------------------------
# model.spice copies a run whose deck and inputs it has run before. The tests keep their own store,
# so that every session runs its decks in ngspice rather than reading runs kept from earlier work.

import os

import pytest


@pytest.fixture(scope="session", autouse=True)
def session_store(tmp_path_factory):
    before = os.environ.get("SPICE_STORE")
    os.environ["SPICE_STORE"] = str(tmp_path_factory.mktemp("spice_store"))
    yield
    if before is None:
        os.environ.pop("SPICE_STORE", None)
    else:
        os.environ["SPICE_STORE"] = before
