# ngspice runs
import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .setup import ROOT

BUILD = ROOT / "build" / "char"
GUARD_SECONDS = 900


class RunError(Exception):
    pass


class Pool:
    """One worker a core, each with its own run folder and one ngspice thread."""

    def __init__(self, workers=None, guard=GUARD_SECONDS, folder=BUILD):
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.guard = guard
        self.folder = Path(folder)
        self.local = threading.local()
        self.lock = threading.Lock()
        self.next = 0
        if not shutil.which("ngspice"):
            raise RunError("ngspice is not on PATH")

    def worker_folder(self):
        if not hasattr(self.local, "folder"):
            with self.lock:
                index = self.next
                self.next += 1
            self.local.folder = self.folder / f"worker{index}"
            self.local.folder.mkdir(parents=True, exist_ok=True)
        return self.local.folder

    def run(self, name, deck, init):
        folder = self.worker_folder()
        (folder / ".spiceinit").write_text(init)
        path = folder / f"{name}.sp"
        path.write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        try:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                  timeout=self.guard, env=environment)
        except subprocess.TimeoutExpired:
            raise RunError(f"{name}: ngspice ran past its {self.guard} s guard") from None
        output = done.stdout + done.stderr
        (folder / f"{name}.out").write_text(output)
        if done.returncode != 0:
            raise RunError(f"{name}: ngspice exited {done.returncode}, see {folder / (name + '.out')}")
        for line in output.splitlines():
            if line.lower().startswith(("error on line", "fatal")) or "could not find a valid modelname" in line:
                raise RunError(f"{name}: {line.strip()}")
        return output

    def map(self, function, jobs):
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            return list(executor.map(function, jobs))
