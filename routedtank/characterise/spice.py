"""Running a characterisation deck in ngspice on the kit's models."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
# a hung simulator fails the run; no deck here takes more than a few seconds
TIMEOUT_S = 300
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """A run that could not be made or whose output cannot be read."""


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit's {path} is missing")
    return path


def run(deck, folder, files=None, timeout_s=TIMEOUT_S):
    """Run deck in a fresh folder with the kit's .spiceinit beside it and return what ngspice printed.

    files maps names in the folder to their text, for netlists that the deck
    includes. The run has one thread, and PDK names the kit, because the
    .spiceinit builds its model paths from it. timeout_s only guards against
    a hung simulator.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice takes its thread count from num_threads, not from OMP_NUM_THREADS
    (folder / ".spiceinit").write_text(spiceinit().read_text() + "\nset num_threads=1\n")
    shutil.copy(deck, folder / Path(deck).name)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice did not finish in {timeout_s:g} s") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit code {result.returncode}"
        raise SpiceError(f"{deck}: ngspice failed ({reason}); see {folder / 'ngspice.out'}")
    return output


def figures(output, names, source="ngspice"):
    """The values printed as 'name = number' for each of names, in the order printed.

    Every name must be printed the same number of times, at least once, and
    every value must be a number.
    """
    values = {name: [] for name in names}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in values:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"{source}: {match.group(1)} = {match.group(2)} is not a number")
        values[match.group(1)].append(value)
    counts = {name: len(found) for name, found in values.items()}
    if min(counts.values()) == 0 or len(set(counts.values())) != 1:
        raise SpiceError(f"{source}: figures printed an unequal or zero number of times: {counts}")
    return values
