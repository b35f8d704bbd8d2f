"""Characterisation results kept under build/, keyed by everything they depend on."""

import fcntl
import functools
import hashlib
import os
import pickle
from pathlib import Path

from characterise import spice

FOLDER = spice.ROOT / "build" / "characterisation"
# every file a characterisation step reads or runs
SOURCES = (("ip", "*.sp"), ("channel", "*.sp"), ("characterise", "*.py"), ("model", "*.py"))


@functools.lru_cache(maxsize=None)
def source_digest(root=spice.ROOT):
    digest = hashlib.sha256()
    for folder, pattern in SOURCES:
        for path in sorted((Path(root) / folder).glob(pattern)):
            digest.update(str(path.relative_to(root)).encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()


def netlist_text(text):
    """A netlist without its comment lines, which name the bench that wrote it."""
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def plain(value):
    """Arguments as they bear on the result: run folders drop out, contexts lose comments."""
    if isinstance(value, Path):
        return "<folder>"
    if isinstance(value, str):
        return value
    if isinstance(value, (tuple, list)):
        return type(value)(plain(item) for item in value)
    if isinstance(value, dict):
        return {key: plain(item) for key, item in sorted(value.items())}
    return value


def key(name, function, context, arguments, keywords):
    header, cells = context
    digest = hashlib.sha256()
    for part in (name, function.__module__, function.__qualname__, netlist_text(header),
                 netlist_text(cells), source_digest()):
        digest.update(part.encode())
        digest.update(b"\0")
    digest.update(pickle.dumps((plain(list(arguments)), plain(keywords)), protocol=4))
    return digest.hexdigest()


def cached(name, function, context, *arguments, folder=None, **keywords):
    """function(context, *arguments, **keywords), run once for every bench at this corner.

    Benches at one corner run side by side and characterise the same blocks, so the
    first to reach a step runs it under a lock and the others wait and read its result.
    A step that raises leaves nothing behind.
    """
    folder = Path(folder or FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    stem = key(name, function, context, arguments, keywords)
    result_path = folder / f"{stem}.pickle"
    with open(folder / f"{stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if result_path.is_file():
            with open(result_path, "rb") as stored:
                return pickle.load(stored)
        value = function(context, *arguments, **keywords)
        partial = folder / f"{stem}.{os.getpid()}.part"
        with open(partial, "wb") as stored:
            pickle.dump(value, stored, protocol=4)
        partial.replace(result_path)
        return value
