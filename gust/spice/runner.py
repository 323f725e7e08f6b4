"""ngspice runner and result cache"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from functools import lru_cache
from pathlib import Path
from string import Template

TEMPLATES = Path(__file__).parent

# measured values as ngspice prints them: "name = 1.2e-10 ..."
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.I)
_ERROR = re.compile(r"^\s*(error\b|.*\bfailed!|.*\bsingular matrix|.*timestep too small)", re.I)


class SpiceError(RuntimeError):
    """A failed ngspice run or measurement, naming its deck and log.

    said is ngspice's own error line from the log, where it printed one.
    """

    def __init__(self, message, said=None):
        super().__init__(message)
        self.said = said

    def __reduce__(self):
        # Keep said when a worker process hands the error back.
        return (SpiceError, (str(self), self.said))


@lru_cache(maxsize=1)
def ngspice_version():
    """Return the ngspice banner line, e.g. 'ngspice-45'."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", done.stdout + done.stderr)
    if match is None:
        raise SpiceError("ngspice -v printed no version")
    return match.group(0)


def render(template_name, **fields):
    """Fill a deck template from gust/spice with the given fields."""
    text = (TEMPLATES / template_name).read_text()
    return Template(text).substitute(fields)


def parse_values(log_text, expected, deck, log):
    """Return the expected values from an ngspice log.

    Every expected name must appear once with a number. A failed measure,
    a simulator error or an unparsed value line raises SpiceError.
    """
    found = {}
    for line in log_text.splitlines():
        if _ERROR.match(line):
            raise SpiceError(
                f"ngspice reported '{line.strip()}' in {deck} (log {log})", said=line.strip()
            )
        match = _VALUE.match(line)
        if match is None:
            continue
        name = match.group(1).lower()
        if name not in expected:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(
                f"unparsed value line '{line.strip()}' in {deck} (log {log})"
            ) from None
        if name in found:
            raise SpiceError(f"value {name} printed twice in {deck} (log {log})")
        found[name] = value
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SpiceError(f"no value for {shown} in {deck} (log {log})")
    return found


def _first_error(log_text):
    """The log's first line of simulator trouble or with the word error, or None."""
    for line in log_text.splitlines():
        if _ERROR.match(line) or re.search(r"\berror\b", line, re.I):
            return line.strip()
    return None


class Cache:
    """Measured values and the run's seconds, keyed by the SHA-256 of the deck text."""

    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, deck_text):
        return hashlib.sha256(deck_text.encode()).hexdigest()

    def get(self, deck_text):
        path = self.folder / f"{self.key(deck_text)}.json"
        if not path.is_file():
            return None
        return json.loads(path.read_text())["values"]

    def seconds(self, deck_text):
        """Wall seconds of the ngspice run that gave the values, or None."""
        path = self.folder / f"{self.key(deck_text)}.json"
        if not path.is_file():
            return None
        return json.loads(path.read_text()).get("seconds")

    def put(self, deck_text, values, seconds=None):
        self.folder.mkdir(parents=True, exist_ok=True)
        path = self.folder / f"{self.key(deck_text)}.json"
        handle, temporary = tempfile.mkstemp(dir=self.folder, suffix=".part")
        try:
            with os.fdopen(handle, "w") as stream:
                json.dump({"values": values, "seconds": seconds}, stream, sort_keys=True)
            os.replace(temporary, path)
        except BaseException:
            Path(temporary).unlink(missing_ok=True)
            raise


def run_deck(kit, deck_text, expected, run_folder, cache=None, failed_folder=None, check=None):
    """Run one deck in its run folder and return its expected values.

    The kit's .spiceinit is copied beside the deck. Values come from the cache
    when the same deck text ran before. check(values, deck, log) may raise
    SpiceError on values that parse but are wrong. A failed run is never
    cached; its deck and log are kept in failed_folder and named in the error.
    """
    return run_deck_timed(kit, deck_text, expected, run_folder, cache, failed_folder, check)[0]


def run_deck_timed(kit, deck_text, expected, run_folder, cache=None, failed_folder=None,
                   check=None):
    """run_deck, returning the values and the wall seconds of the ngspice run.

    A cached run gives the seconds recorded when it ran. A cache entry
    without them runs again, so that every time reported is a measured one.
    """
    expected = [name.lower() for name in expected]
    if cache is not None:
        values = cache.get(deck_text)
        seconds = cache.seconds(deck_text)
        if values is not None and seconds is not None and all(
            name in values for name in expected
        ):
            return values, seconds

    run_folder = Path(run_folder)
    run_folder.mkdir(parents=True, exist_ok=True)
    deck = run_folder / "deck.sp"
    log = run_folder / "deck.log"
    deck.write_text(deck_text)
    shutil.copyfile(kit.spiceinit, run_folder / ".spiceinit")
    if log.exists():
        log.unlink()

    environment = dict(os.environ)
    environment.update(
        PDK="ihp-sg13g2",
        PDK_ROOT=str(kit.root.parent),
        OMP_NUM_THREADS="1",
    )
    started = time.monotonic()
    try:
        done = subprocess.run(
            ["ngspice", "-b", "-o", log.name, deck.name],
            cwd=run_folder,
            env=environment,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise SpiceError(f"ngspice is not on PATH, needed for {deck}") from None
    returncode = done.returncode
    seconds = time.monotonic() - started

    try:
        log_text = log.read_text(errors="replace") if log.exists() else ""
        if returncode != 0:
            said = _first_error(log_text)
            quoted = f" ('{said}')" if said else ""
            raise SpiceError(
                f"ngspice exited with {returncode}{quoted} on {deck} (log {log})", said=said
            )
        values = parse_values(log_text, expected, deck, log)
        if check is not None:
            check(values, deck, log)
    except SpiceError as error:
        if failed_folder is None:
            raise
        keep = Path(failed_folder) / hashlib.sha256(deck_text.encode()).hexdigest()[:16]
        keep.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(deck, keep / "deck.sp")
        shutil.copyfile(kit.spiceinit, keep / ".spiceinit")
        if log.exists():
            shutil.copyfile(log, keep / "deck.log")
        message = str(error).replace(str(deck), str(keep / "deck.sp"))
        message = message.replace(str(log), str(keep / "deck.log"))
        raise SpiceError(message, said=error.said) from None

    if cache is not None:
        cache.put(deck_text, values, seconds)
    return values, seconds
