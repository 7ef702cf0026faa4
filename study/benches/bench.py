# Signoff command benches
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "pcells"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from char import decks, setup  # noqa: E402

GUARD_SECONDS = 300
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


class Run:
    """What signoff gives a command bench: the header, the netlist, the run folder and the corner. local()
    makes the same for a run outside signoff."""

    def __init__(self, extra=(), environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.netlists = [environ["SIGNOFF_NETLIST"]] + [str(ROOT / path) for path in extra]
            self.vdd = float(environ["SIGNOFF_VDD"])
            corner = setup.corner(environ["SIGNOFF_CORNER"])
        except KeyError as error:
            raise BenchError(f"no {error.args[0]} in the environment; signoff runs this bench") from None
        except ValueError as error:
            raise BenchError(str(error)) from None
        except setup.SetupError as error:
            raise BenchError(str(error)) from None
        self.params = {key[len("SIGNOFF_"):].lower(): value for key, value in environ.items()
                       if key.startswith("SIGNOFF_")}
        self.init = decks.spiceinit(corner)

    @classmethod
    def local(cls, corner, folder, netlists, params):
        """A run folder with a header of the kit's models and the corner, for a form that is not a library
        cell; params holds every deck parameter but vdd."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        library, section, _ = setup.kit_models(corner)
        lines = [f"* {corner.name}", f".lib {library} {section}", f".option seed=1 {setup.spice_options()}",
                 f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        lines += [f".param {name}={value}" for name, value in sorted(params.items())]
        (folder / "header.spice").write_text("\n".join(lines) + "\n")
        environ = {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_NETLIST": str(netlists[0]), "SIGNOFF_VDD": str(corner.vdd),
                   "SIGNOFF_CORNER": corner.name}
        environ.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()})
        run = cls(environ=environ)
        run.netlists = [str(path) for path in netlists]
        return run

    def compose(self, deck_text):
        """A bench deck with the header and netlists before its body, as signoff places them."""
        lines = deck_text.splitlines()
        if not lines or not lines[0].startswith("*"):
            raise BenchError("the bench deck has no title line")
        head = [f".include {self.header}"] + [f".include {path}" for path in self.netlists]
        return "\n".join(lines[:1] + head + lines[1:]) + "\n"

    def simulate(self, name, text):
        folder = self.folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(self.init)
        (folder / f"{name}.sp").write_text(text)
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                  timeout=GUARD_SECONDS, env=environment)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran past its {GUARD_SECONDS} s guard") from None
        output = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(output)
        if done.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
            raise BenchError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
        return output


def figures(text):
    """The 'name = number' lines of ngspice's output, each name once."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*([a-z_]\w*)\s*=\s*({NUMBER})(?:\s+\w+=.*)?$", line, re.I)
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    return found


def control_deck(run, title, body, control, end_mark):
    """A deck on the run's header and netlists with a .control block that ends by printing end_mark."""
    lines = [f"* {title}", f".include {run.header}"]
    lines += [f".include {path}" for path in run.netlists]
    lines += [f"VDD vdd 0 {run.vdd:g}"] + body
    lines += [".control"] + control + [f"echo {end_mark}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured(text, names, end_mark):
    """The named figures of one deck's output; a cut or garbled output fails."""
    if end_mark not in text:
        raise BenchError("ngspice output ends before the end of the deck")
    found = figures(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is not a number")
    return {name: found[name] for name in names}

