"""Building gayle_tb in Verilator once and running job lists in it."""

import fcntl
import hashlib
import logging
import os
import pickle
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
TOP = "gayle_tb"
BUILDS = ROOT / "build" / "verilator"
BUILD_ARGUMENTS = ["--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style"]
# the machine is shared, so neither the build nor the runs take more than two cores
MAX_PROCESSES = 2


class SimulationError(RuntimeError):
    """The simulator could not build or run, or left no results."""


def rtl_sources(rtl=ROOT / "rtl"):
    sources = sorted(Path(rtl).glob("*.sv"))
    if not any(path.name == "gayle_logic.sv" for path in sources):
        raise SimulationError(f"{rtl} has no gayle_logic.sv")
    return sources


def runner():
    from cocotb_tools import runner as cocotb_runner
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = MAX_PROCESSES
    logging.getLogger("Verilator").setLevel(logging.WARNING)
    if shutil.which("verilator") is None:
        raise SimulationError("verilator is not installed")
    return cocotb_runner.get_runner("verilator")


def cpu_seconds():
    """CPU time of this process and its finished children (s)."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


class Simulator:
    """gayle_tb built once for its sources, run as few processes as the job lists allow."""

    def __init__(self, build_dir, sources=None, builds=None):
        self.build_dir = Path(build_dir).resolve()
        self.build_dir.parent.mkdir(parents=True, exist_ok=True)
        self.sources = [Path(source).resolve() for source in (sources or rtl_sources())]
        self.builds = Path(builds or BUILDS)
        self.build_seconds = None

    def build_key(self):
        """Digest of every source, the bench's top, the build's options and the tools."""
        digest = hashlib.sha256()
        for path in [*self.sources, TB / "gayle_tb.sv"]:
            digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
        digest.update(" ".join(BUILD_ARGUMENTS).encode())
        digest.update(tool_versions().encode())
        return digest.hexdigest()[:24]

    def build(self):
        """A clean Verilator build, or the one that the same sources already made.

        Benches that run side by side train the same RTL, so the first one builds it
        under a lock and the others run that executable. A patched copy of the RTL has
        another digest and builds its own.
        """
        started = cpu_seconds()
        shared = self.builds / self.build_key()
        shared.parent.mkdir(parents=True, exist_ok=True)
        with open(f"{shared}.lock", "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            done = shared / "built"
            if not (done.is_file() and (shared / TOP).exists()):
                self.clean_build(shared)
                done.write_text(f"{TOP}\n")
        self.build_dir = shared
        self.build_seconds = cpu_seconds() - started
        return self

    def clean_build(self, build_dir):
        log = build_dir.parent / f"{build_dir.name}.log"
        try:
            runner().build(sources=[*self.sources, TB / "gayle_tb.sv"], hdl_toplevel=TOP,
                           build_dir=build_dir, clean=True, always=True, log_file=log,
                           build_args=BUILD_ARGUMENTS)
        except (RuntimeError, SystemExit) as error:
            tail = log.read_text()[-3000:] if log.exists() else ""
            raise SimulationError(f"Verilator build failed ({error}):\n{tail}") from None
        if not (build_dir / TOP).exists():
            raise SimulationError(f"Verilator left no {TOP} executable in {build_dir}")

    def run(self, jobs, work_dir):
        """Run the jobs in one simulator process and return their results in order.

        A job is {"name", "function": "module:coroutine", "arguments"}. A job whose
        coroutine raised comes back with "error" instead of "result".
        """
        if not jobs:
            return []
        work_dir = Path(work_dir).resolve()
        work_dir.mkdir(parents=True, exist_ok=True)
        jobs_path = work_dir / "jobs.pickle"
        results_path = work_dir / "results.pickle"
        results_path.unlink(missing_ok=True)
        with open(jobs_path, "wb") as handle:
            pickle.dump(list(jobs), handle)
        log = work_dir / "sim.log"
        environment = {"GAYLE_JOBS": str(jobs_path), "GAYLE_RESULTS": str(results_path),
                       "PYTHONPATH": os.pathsep.join([str(ROOT), *sys.path])}
        try:
            runner().test(test_module="tb.harness", hdl_toplevel=TOP, hdl_toplevel_lang="verilog",
                          build_dir=self.build_dir,
                          test_dir=work_dir, extra_env=environment, log_file=log,
                          results_xml=str(work_dir / "results.xml"))
        except (RuntimeError, SystemExit) as error:
            raise SimulationError(f"simulation in {work_dir} failed ({error}):\n{tail_of(log)}") from None
        if not results_path.exists():
            raise SimulationError(f"simulation in {work_dir} left no results:\n{tail_of(log)}")
        with open(results_path, "rb") as handle:
            results = pickle.load(handle)
        if len(results) != len(jobs):
            raise SimulationError(f"simulation in {work_dir} finished {len(results)} of {len(jobs)} jobs:\n"
                                  f"{tail_of(log)}")
        return results

    def run_split(self, jobs, work_dir, processes=MAX_PROCESSES):
        """The jobs spread over up to two simulator processes at once, results in order."""
        jobs = list(jobs)
        processes = max(1, min(int(processes), MAX_PROCESSES, len(jobs)))
        if processes == 1:
            return self.run(jobs, Path(work_dir) / "run0")
        groups = [jobs[index::processes] for index in range(processes)]
        outcomes = [None] * processes

        def target(index):
            try:
                outcomes[index] = self.run(groups[index], Path(work_dir) / f"run{index}")
            except BaseException as error:
                outcomes[index] = error

        threads = [threading.Thread(target=target, args=(index,)) for index in range(processes)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        for outcome in outcomes:
            if isinstance(outcome, BaseException):
                raise outcome
        merged = [None] * len(jobs)
        for index, outcome in enumerate(outcomes):
            merged[index::processes] = outcome
        return merged


def tool_versions():
    versions = []
    for command in (["verilator", "--version"],):
        try:
            versions.append(subprocess.run(command, capture_output=True, text=True,
                                           check=True).stdout.strip())
        except (OSError, subprocess.CalledProcessError) as error:
            raise SimulationError(f"{command[0]} did not report its version ({error})") from None
    import cocotb
    versions.append(f"cocotb {cocotb.__version__}")
    return "\n".join(versions)


def tail_of(path, characters=3000):
    path = Path(path)
    return path.read_text(errors="replace")[-characters:] if path.exists() else f"({path} is missing)"


def job(name, function, **arguments):
    return {"name": name, "function": function, "arguments": arguments}


def timed(function, *arguments, **keywords):
    """function's value with the wall and CPU seconds it took, children included."""
    wall, cpu = time.monotonic(), cpu_seconds()
    value = function(*arguments, **keywords)
    return value, time.monotonic() - wall, cpu_seconds() - cpu
