import multiprocessing
from pathlib import Path

import numpy as np
import pytest

from characterise import store

CONTEXT = ("* tt\n.param vdd=0.7\n", "* The cells of bench lane\n.subckt a x\n.ends a\n")


def counted(context, workdir, code, grid=None, calls=None):
    calls.append(code)
    return {"code": code, "sum": float(np.sum(grid)) if grid is not None else 0.0}


def test_second_call_reads_the_first_result(tmp_path):
    calls = []
    grid = np.linspace(0, 1, 5)
    first = store.cached("chain", counted, CONTEXT, tmp_path / "one", 3, grid, calls=[],
                         folder=tmp_path / "store")
    second = store.cached("chain", counted, CONTEXT, tmp_path / "two", 3, grid, calls=calls,
                          folder=tmp_path / "store")
    assert first == second == {"code": 3, "sum": 2.5}
    assert calls == []


def test_bench_comment_does_not_split_the_store(tmp_path):
    other = (CONTEXT[0], CONTEXT[1].replace("bench lane", "bench model"))
    assert (store.key("chain", counted, CONTEXT, (Path("a"), 3), {})
            == store.key("chain", counted, other, (Path("b"), 3), {}))


@pytest.mark.parametrize("change", [
    lambda context, arguments: ((context[0].replace("0.7", "0.665"), context[1]), arguments),
    lambda context, arguments: ((context[0], context[1].replace("x", "y")), arguments),
    lambda context, arguments: (context, (arguments[0], 4)),
])
def test_any_input_that_bears_on_the_result_splits_it(change):
    arguments = (Path("a"), 3)
    context, changed = change(CONTEXT, arguments)
    assert store.key("chain", counted, CONTEXT, arguments, {}) != store.key(
        "chain", counted, context, changed, {})


def test_source_change_splits_the_store(tmp_path):
    for folder in ("ip", "channel", "characterise", "model"):
        (tmp_path / folder).mkdir()
    (tmp_path / "ip" / "ctle.sp").write_text("R1 a b 1k\n")
    before = store.source_digest(tmp_path)
    (tmp_path / "ip" / "ctle.sp").write_text("R1 a b 2k\n")
    store.source_digest.cache_clear()
    assert store.source_digest(tmp_path) != before
    store.source_digest.cache_clear()


def failing(context, workdir):
    raise RuntimeError("ngspice failed")


def test_failed_step_leaves_nothing(tmp_path):
    with pytest.raises(RuntimeError):
        store.cached("noise", failing, CONTEXT, tmp_path, folder=tmp_path / "store")
    assert not list((tmp_path / "store").glob("*.pickle"))


def slow_count(context, workdir, marker):
    with open(marker, "a") as handle:
        handle.write("run\n")
    return 7


def run_one(arguments):
    folder, marker = arguments
    return store.cached("ring", slow_count, CONTEXT, Path("x"), marker, folder=folder)


def test_processes_side_by_side_run_the_step_once(tmp_path):
    marker = str(tmp_path / "runs.txt")
    with multiprocessing.get_context("fork").Pool(4) as pool:
        results = pool.map(run_one, [(tmp_path / "store", marker)] * 8)
    assert results == [7] * 8
    assert Path(marker).read_text() == "run\n"
