from pathlib import Path

from tb import sim


def simulator(tmp_path, sources=None):
    return sim.Simulator(tmp_path / "run" / "build", sources, builds=tmp_path / "builds")


def test_same_sources_reuse_one_build(tmp_path, monkeypatch):
    built = []

    def fake_build(self, build_dir):
        built.append(build_dir)
        (build_dir).mkdir(parents=True)
        (build_dir / sim.TOP).write_text("")

    monkeypatch.setattr(sim.Simulator, "clean_build", fake_build)
    first = simulator(tmp_path).build()
    second = simulator(tmp_path).build()
    assert len(built) == 1
    assert first.build_dir == second.build_dir == built[0]


def test_interrupted_build_is_made_again(tmp_path, monkeypatch):
    built = []
    monkeypatch.setattr(sim.Simulator, "clean_build",
                        lambda self, build_dir: built.append(build_dir))
    shared = tmp_path / "builds" / simulator(tmp_path).build_key()
    shared.mkdir(parents=True)
    (shared / sim.TOP).write_text("")
    simulator(tmp_path).build()
    assert built == [shared]


def test_patched_source_gets_its_own_build(tmp_path):
    sources = sim.rtl_sources()
    copy = tmp_path / "rtl"
    copy.mkdir()
    for path in sources:
        (copy / path.name).write_text(path.read_text())
    same = simulator(tmp_path, sim.rtl_sources(copy)).build_key()
    assert same == simulator(tmp_path).build_key()
    checker = copy / "prbs_checker.sv"
    checker.write_text(checker.read_text().replace("error", "errors", 1))
    assert simulator(tmp_path, sim.rtl_sources(copy)).build_key() != same
