"""Results cached under the hash of everything that decides them."""

from __future__ import annotations

import contextlib
import fcntl
import hashlib
import json
import os
from pathlib import Path

from mextalk.spice.deck import included_files

_file_hashes: dict[tuple[Path, int, int], str] = {}


def file_hash(path: Path) -> str:
    status = path.stat()
    key = (path, status.st_mtime_ns, status.st_size)
    if key not in _file_hashes:
        _file_hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _file_hashes[key]


def include_hashes(text: str, base: Path) -> list[str]:
    return [f"{path}:{file_hash(path)}" for path in included_files(text, base)]


def key(deck_text: str, alters: list[str], version: str, includes: list[str], measures: str = "") -> str:
    """The hash of a run and of the label of what its board measures.

    An empty label adds nothing, so a board that declares none keeps the keys it had before
    the label was introduced, and its cached results with them.
    """
    digest = hashlib.sha256()
    parts = [deck_text, "\n".join(alters), version, "\n".join(includes)] + ([measures] if measures else [])
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class Cache:
    def __init__(self, root: Path = Path("build/cache")):
        self.root = Path(root)

    def _path(self, digest: str) -> Path:
        return self.root / digest[:2] / f"{digest}.json"

    def get(self, digest: str):
        path = self._path(digest)
        if not path.is_file():
            return None
        return json.loads(path.read_text())

    def put(self, digest: str, value) -> None:
        path = self._path(digest)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(f".{os.getpid()}.part")
        partial.write_text(json.dumps(value))
        partial.replace(path)

    @contextlib.contextmanager
    def claim(self, digest: str):
        """Hold the digest against every other process until the block ends.

        Benches that sign-off runs side by side ask for the same runs; the second to claim a
        digest waits for the first and then finds its result, so each run is made once.
        """
        path = self._path(digest).with_suffix(".lock")
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            yield
