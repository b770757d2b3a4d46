# ----------------------------------------------------------------------------
# conftest.py    layout builds shared by the test modules
# ----------------------------------------------------------------------------

import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from furl import kit

ROOT    = Path(__file__).resolve().parents[1]
TIMEOUT = 120


def klayout(script, **variables):
    """A KLayout batch run of a script from the project root, -rd per variable."""
    program = shutil.which("klayout")
    assert program, "klayout is not on PATH"
    environment = kit.klayout_environment()
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    command = [program, "-zz", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]

    # The kit's PCell loader writes fixed file names into the temp folder, so
    # builds that run at once would read each other's half-written files.
    with tempfile.TemporaryDirectory(prefix="furl_klayout_") as scratch:
        environment["TMPDIR"] = scratch
        return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)


def build(case_path, out_path):
    return klayout("furl/layout/build.py", case=case_path, out=out_path)


@pytest.fixture(scope="session")
def build_layout():
    return build


@pytest.fixture(scope="session")
def run_klayout():
    return klayout


@pytest.fixture(scope="session")
def built_gds(tmp_path_factory):
    """The GDS of a test case, drawn once a session into a folder named after the cell."""
    folder = tmp_path_factory.mktemp("gds")
    paths = {}

    def path(case_path):
        if case_path not in paths:
            out = folder / f"{case_path.stem}.gds"
            done = build(case_path, out)
            assert done.returncode == 0, done.stderr
            paths[case_path] = out
        return paths[case_path]

    return path
