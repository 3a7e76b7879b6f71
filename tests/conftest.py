import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def kit_klayout_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not path.is_dir():
        raise RuntimeError(f"the kit's klayout folder {path} is missing")
    return path


def run_script(script, out, **settings):
    """Run a layout script under klayout -zz, as make does, so that the kit's PCells load."""
    if shutil.which("klayout") is None:
        raise RuntimeError("klayout is not on PATH")
    # the kit's PCell library writes its preprocessed modules into the temporary folder
    # under fixed names, so klayout runs in parallel each get a folder of their own
    with tempfile.TemporaryDirectory() as scratch:
        env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout_path()), KLAYOUT_PYTHONPATH=str(ROOT), TMPDIR=scratch)
        command = ["klayout", "-zz", "-rd", f"out={out}"]
        for name, value in settings.items():
            command += ["-rd", f"{name}={value}"]
        return subprocess.run(command + ["-r", str(script)], env=env, capture_output=True, text=True, timeout=600)


def run_build(out, params=ROOT / "params" / "qvco.toml"):
    return run_script(ROOT / "routedtank" / "build.py", out, params=params)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    result = run_build(out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def manifest_of(built, cell):
    return json.loads((built / "manifest" / f"{cell}.json").read_text())
