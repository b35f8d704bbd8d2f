import pytest

from characterise import store


# each test gets a store of its own, so stubbed steps never meet real ones
@pytest.fixture(autouse=True)
def own_store(tmp_path, monkeypatch):
    monkeypatch.setattr(store, "FOLDER", tmp_path / "store")
