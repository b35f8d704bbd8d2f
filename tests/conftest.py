import pytest

from characterise import store


# Stubbed steps must never meet real ones or each other, so every run of the tests has
# a store of its own, and every test another inside it.
@pytest.fixture(scope="session", autouse=True)
def session_store(tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        monkeypatch.setattr(store, "FOLDER", tmp_path_factory.mktemp("store"))
        yield


@pytest.fixture(autouse=True)
def own_store(tmp_path, monkeypatch):
    monkeypatch.setattr(store, "FOLDER", tmp_path / "store")
