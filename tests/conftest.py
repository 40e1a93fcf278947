import pytest


@pytest.fixture(autouse=True)
def own_run_slots(tmp_path_factory, monkeypatch):
    # Every test gets its own run slots, so that no test waits on another's runs or on the project's build/
    monkeypatch.setenv("JABFWD_SLOTDIR", str(tmp_path_factory.mktemp("run") / "slots"))
