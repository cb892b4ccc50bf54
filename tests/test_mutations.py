import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MUTATIONS = Path(__file__).parent / "cases" / "mutations"
PATCHES = sorted(MUTATIONS.glob("*.patch"))
COPIED = ("quoinrx", "rtl", "tests", "benches")
PATCHED = {"quoinrx": "*.py", "rtl": "*.sv"}
NAMED = re.compile(r"^Tests: (.+)$", re.MULTILINE)
TIMEOUT = 300


def named_tests(patch):
    found = NAMED.search(patch.read_text())
    if not found:
        raise ValueError(f"{patch.name} names no tests")
    return found.group(1).split()


def copy_project(folder):
    """The package, the logic and what their tests read, in folder, without caches."""
    for part in COPIED:
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__", ".pytest_cache"))
    return folder


def apply(patch, folder):
    """Apply patch to the copy in folder, or raise if any part of it does not apply or it changes nothing."""
    before = {path: path.read_bytes() for part, pattern in PATCHED.items() for path in (folder / part).rglob(pattern)}
    # git must not find a repository above the copy, where it would patch paths relative to that one
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(folder.parent))
    result = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply: {result.stderr.strip()[-400:]}")
    if all(path.read_bytes() == text for path, text in before.items()):
        raise RuntimeError(f"{patch.name} changed nothing in quoinrx or rtl")


def run_tests(folder, tests):
    """Exit code of pytest on the named tests of the copy, with the copy first on sys.path."""
    environment = dict(os.environ, PYTHONPATH=str(folder), MPLBACKEND="Agg", PYTHONDONTWRITEBYTECODE="1")
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *tests],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    return result.returncode, result.stdout[-2000:]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """A copy without any patch, on which every named test passes from the copy's own package."""
    folder = copy_project(tmp_path_factory.mktemp("clean"))
    environment = dict(os.environ, PYTHONPATH=str(folder))
    package = subprocess.run([sys.executable, "-c", "import quoinrx; print(quoinrx.__file__)"], cwd=folder,
                             env=environment, capture_output=True, text=True, check=True).stdout.strip()
    assert Path(package).parent == folder / "quoinrx"
    tests = sorted({test for patch in PATCHES for test in named_tests(patch)})
    code, output = run_tests(folder, tests)
    assert code == 0, output
    return folder


def test_every_patch_is_marked_and_names_its_tests():
    assert len(PATCHES) >= 12
    for patch in PATCHES:
        assert patch.read_text().startswith("Deliberate test bug"), patch.name
        assert named_tests(patch), patch.name


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_mutation_fails_its_tests(clean, tmp_path, patch):
    folder = copy_project(tmp_path)
    apply(patch, folder)
    code, output = run_tests(folder, named_tests(patch))
    # 1 is pytest's exit code for failed tests, which rules out a collection error or no test at all
    assert code == 1, f"{patch.name} left its tests with exit code {code}:\n{output}"


def test_a_patch_that_does_not_apply_fails(tmp_path):
    folder = copy_project(tmp_path)
    with pytest.raises(RuntimeError, match="does not apply"):
        apply(MUTATIONS / "garbled.diff", folder)
    assert (folder / "quoinrx" / "eye.py").read_text() == (ROOT / "quoinrx" / "eye.py").read_text()
