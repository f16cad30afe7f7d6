import hashlib
import json
import os
import re
import subprocess
import sys
import tempfile
from functools import lru_cache
from pathlib import Path

from ovlet.kit import file_digest
from ovlet.spice import measure
from ovlet.spice.ngspice import LIBRARY


_VERSION_SCRIPT = """
from ovlet.spice.ngspice import Ngspice
engine = Ngspice()
engine.command("version -s")
print("\\n".join(engine.output))
"""


@lru_cache(maxsize=None)
def ngspice_version(library=LIBRARY):
    """Version that the shared library reports, and the library file's digest.

    The library is asked in a separate process, so this one never loads it.
    """
    answer = subprocess.run([sys.executable, "-c", _VERSION_SCRIPT], capture_output=True, text=True,
                            env={**os.environ, "OVLET_NGSPICE_LIB": str(library)})
    found = re.search(r"ngspice-\d+(?:\.\d+)*", answer.stdout)
    if answer.returncode != 0 or not found:
        raise RuntimeError(f"{library} reported no ngspice version\n{answer.stdout}{answer.stderr}")
    return found.group(0), hashlib.sha256(Path(library).read_bytes()).hexdigest()


def measurement_definition(header):
    return {
        "fractions": list(measure.FRACTIONS),
        "thresholds": {k: str(v) for k, v in sorted(header.attributes.items())},
        "measure_version": measure.MEASURE_VERSION,
    }


def context(kit, corner, header):
    """Everything outside the point deck that can change a result."""
    section = kit.corner_sections[kit.corner(corner).section]
    files = kit.model_files(corner) + kit.osdi_files()
    return {
        "section": section,
        "spiceinit": kit.path("libs.tech/ngspice/.spiceinit").read_text(),
        "files": {str(Path(f).name): file_digest(f) for f in files},
        "ngspice": ngspice_version(),
        "measure": measurement_definition(header),
    }


def point_key(context_record, deck, request):
    payload = json.dumps({"context": context_record, "deck": deck, "request": request},
                         sort_keys=True)
    return hashlib.sha256(payload.encode()).hexdigest()


class Cache:
    """One JSON record a key, written by atomic rename."""

    def __init__(self, folder=None):
        if folder is None:
            folder = os.environ.get("OVLET_CACHE", "build/cache")
        self.folder = Path(folder)
        self.hits = 0
        self.misses = 0

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self._path(key)
        if not path.is_file():
            self.misses += 1
            return None
        # a damaged record is simulated again, never read as a result
        try:
            record = json.loads(path.read_text())
            valid = isinstance(record, dict) and record.get("key") == key and "result" in record
        except (json.JSONDecodeError, UnicodeDecodeError):
            valid = False
        if not valid:
            self.misses += 1
            return None
        self.hits += 1
        return record["result"]

    def put(self, key, result):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=path.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            json.dump({"key": key, "result": result}, stream)
        os.replace(temporary, path)
