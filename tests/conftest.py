import pytest


@pytest.fixture(autouse=True)
def own_run_cache(tmp_path_factory, monkeypatch):
    # Every test gets an empty run cache, so that no test reuses another's run or the project's build/
    monkeypatch.setenv("JABFWD_RUNCACHE", str(tmp_path_factory.mktemp("runcache")))
