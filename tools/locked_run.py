"""Runs one ngspice deck for a signoff command bench, one such run at a time.

The deck is the bench text after its title line, with the corner's header and
netlist included ahead of it. A lock file holds the limit, because a deck
with all 128 rings as transistors takes 8 to 9.5 GB. The figures are the deck's
'name = number' lines; a missing figure, an ngspice error or a value that is
not a number fails the run.
"""
import fcntl
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def build_deck(bench_text, header, netlist, root, pdk_root=None):
    """The run's deck: title, header and netlist includes, then the bench body."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("bench has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    if "$PDK_ROOT" in body:
        if not pdk_root:
            raise ValueError("the bench includes from $PDK_ROOT, which is not set")
        body = body.replace("$PDK_ROOT", str(pdk_root))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def cosim_image(image, work):
    """The name by which a deck in work gives ngspice's d_cosim the controller image.

    ngspice lowercases the sim_args string, so a path with a capital letter in
    it names a file that is not there and the run goes on without a controller.
    The image is copied into work, ngspice's working folder, and named bare.
    """
    image, work = Path(image), Path(work)
    if image.name != image.name.lower():
        raise ValueError(f"controller image {image.name} has a capital letter, which ngspice lowercases")
    if not image.is_file():
        raise ValueError(f"controller image {image} is missing")
    if image.resolve() != (work / image.name).resolve():
        (work / image.name).write_bytes(image.read_bytes())
    return image.name


def parse_figures(output, names):
    """The named figures from ngspice's output; raises if one is missing or not finite."""
    if re.search(r"^\s*(Error|ERROR)\b", output, re.MULTILINE):
        raise ValueError("ngspice reported an error")
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"not finite: {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"figures missing: {', '.join(missing)}")
    return found


# The whole runs and the big-deck chain (the array's wiring deck, then the three powerdown runs,
# one at a time) are the longest paths of a CI run, so they go ahead of the benches beside them
# where the system lets a process raise its own priority (as root). Elsewhere they keep the
# priority they were started with, and only the run's length changes.
PRIORITY_STEP = -5


def raise_priority(name, step=PRIORITY_STEP):
    """Raises this process's priority by step, for it and the runs that it starts; returns
    whether it could."""
    try:
        os.nice(step)
    except PermissionError:
        print(f"{name}: priority left as it was (nice {os.nice(0)}), not permitted to raise it",
              file=sys.stderr)
        return False
    return True


class BigDeckSlot:
    """Holds one of SLOTS lock files, waiting for the first one free."""

    # two at once with the rest of a CI run went past the machine's 23 GB and were ended
    SLOTS = 1

    def __init__(self, lock_dir):
        self.lock_dir = Path(lock_dir)
        self.handle = None

    def __enter__(self):
        self.lock_dir.mkdir(parents=True, exist_ok=True)
        while True:
            for slot in range(self.SLOTS):
                handle = open(self.lock_dir / f"full_array.{slot}.lock", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                self.handle = handle
                return self
            time.sleep(5)

    def __exit__(self, *exc):
        self.handle.close()
        return False


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: locked_run.py BENCH.sp FIGURE [FIGURE ...]")
    bench = ROOT / argv[0]
    names = argv[1:]
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    deck = build_deck(bench.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT,
                      os.environ.get("PDK_ROOT"))
    (run_dir / "run.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    with BigDeckSlot(ROOT / "build" / "locks"):
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / "run.log").write_text(output)
    if result.returncode != 0:
        raise ValueError(f"ngspice exit {result.returncode}")
    for name, value in parse_figures(output, names).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    raise_priority("locked_run.py")
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"locked_run.py: {error}", file=sys.stderr)
        sys.exit(1)
