"""Transistor runs of the model's decks, kept by the hash of everything they read."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from rxlane import netlist

ROOT = Path(__file__).resolve().parents[1]
WRITE = re.compile(r"^\s*write\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class StoreError(ValueError):
    pass


def location():
    """The store's folder: $LANE_STEPS, or build/steps in the project."""
    return Path(os.environ.get("LANE_STEPS") or ROOT / "build" / "steps")


def ngspice_version():
    try:
        run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StoreError(f"ngspice does not answer: {error}") from None
    return run.stdout + run.stderr


def key(deck):
    """Hash of the deck and of every file it includes, wherever those lie.

    The paths of included files and of the deck's own folder are taken out of its text, so
    the same deck written by two benches into their own run folders has one key.
    """
    deck = Path(deck)
    try:
        files = netlist.deck_files(deck)
    except netlist.NetlistError as error:
        raise StoreError(str(error)) from None
    text = deck.read_text()
    digest = hashlib.sha256()

    # contents in reading order, whatever the paths
    for path in files[1:]:
        digest.update(path.read_bytes())

    # longest paths first, as an included file may lie inside the deck's folder
    for path in sorted(files[1:], key=lambda path: len(str(path)), reverse=True):
        text = text.replace(str(path), hashlib.sha256(path.read_bytes()).hexdigest())
    text = text.replace(str(deck.parent), "@")
    spiceinit = deck.parent / ".spiceinit"
    if spiceinit.is_file():
        digest.update(spiceinit.read_bytes())
    digest.update(text.encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def outputs(folder, name, text):
    """The files a run leaves in its folder: the raw files it writes and its log."""
    found = []
    for match in WRITE.finditer(text):
        path = Path(match.group(1))
        if path.parent != folder:
            raise StoreError(f"{name}.sp writes {path} outside its run folder {folder}")
        found.append(path.name)
    return found + [f"{name}.log"]


class Run:
    """One deck's ngspice run, or the same deck's results from the store.

    The first bench to reach a deck runs it under the deck's lock and stores what it wrote.
    A bench that finds the lock taken waits for that run and copies its files.
    """

    def __init__(self, folder, name, text):
        self.folder, self.name = Path(folder), name
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(text)
        self.files = outputs(self.folder, name, text)
        for file in self.files:
            (self.folder / file).unlink(missing_ok=True)
        self.place = location() / key(self.deck)
        self.place.parent.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.place.with_suffix(".lock"), "w")
        self.process, self.usage, self.reused_cpu_s = None, None, 0.0
        try:
            fcntl.flock(self.lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return
        self._begin()

    def _begin(self):
        """Copy the stored files, or start ngspice; the lock is held."""
        if self._copy():
            return
        log = open(self.folder / f"{self.name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.folder,
                                        stdout=log, stderr=subprocess.STDOUT)
        log.close()

    def _copy(self):
        record = self.place / "run.json"
        if not record.is_file():
            return False
        for file in self.files:
            shutil.copyfile(self.place / file, self.folder / file)
        self.reused_cpu_s = float(json.loads(record.read_text())["cpu_s"])
        self.release()
        return True

    def release(self):
        if not self.lock.closed:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.lock.close()

    def wait(self):
        """ngspice's exit code, 0 for files copied from the store."""
        if self.process is None and not self.lock.closed:
            # another bench runs this deck; when its lock comes free its files are stored, or it failed
            fcntl.flock(self.lock, fcntl.LOCK_EX)
            self._begin()
        if self.process is None:
            return 0
        if self.process.returncode is None:
            _, status, self.usage = os.wait4(self.process.pid, 0)
            self.process.returncode = os.waitstatus_to_exitcode(status)
        return self.process.returncode

    def keep(self):
        """Store the run's files; call after its log was checked."""
        if self.process is None or self.lock.closed:
            return
        scratch = self.place.with_suffix(".partial")
        shutil.rmtree(scratch, ignore_errors=True)
        scratch.mkdir()
        for file in self.files:
            shutil.copyfile(self.folder / file, scratch / file)
        cpu = self.usage.ru_utime + self.usage.ru_stime
        (scratch / "run.json").write_text(json.dumps({"deck": self.name, "cpu_s": round(cpu, 2)}) + "\n")
        shutil.rmtree(self.place, ignore_errors=True)
        scratch.rename(self.place)
        self.release()

    def kill(self):
        if self.process is not None and self.process.returncode is None:
            self.process.kill()
            self.wait()
        self.release()

    def cpu_s(self):
        """CPU seconds of this run, or of the stored run it copied."""
        if self.usage is not None:
            return self.usage.ru_utime + self.usage.ru_stime
        return self.reused_cpu_s
