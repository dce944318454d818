"""Dry runs of the bench targets on a clean copy of the tracked tree."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

# every target that runs a bench, and the build steps whose output its benches read
BENCH_TARGETS = {
    "search": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "signoff": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "power-long": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "crossings": ("flow/run.sh", "layout/mmd_core.py"),
    "crossings-search": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "sweep-supply": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "sweep-temperature": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "sleep-clk": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "vres-reference": ("layout/mmd_core.py",),
    "plots": ("flow/run.sh", "layout/mmd_core.py"),
    "setup-hold": ("flow/run.sh", "layout/mmd_core.py"),
    "discrim-200": ("flow/run.sh", "layout/mmd_core.py"),
    "load-sweep": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py"),
    "search-drawn": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py",
                     "layout/tcam_array.py", "layout/vres_block.py"),
    "crossings-search-drawn": ("flow/run.sh", "benches/stimulus.py", "layout/mmd_core.py",
                               "layout/tcam_array.py", "layout/vres_block.py"),
}


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The tracked files alone, as a fresh clone has them, with no build folder."""
    if shutil.which("git") is None or shutil.which("make") is None:
        pytest.fail("git and make are needed for the dry runs")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                            check=True).stdout.decode().split("\0")
    tree = tmp_path_factory.mktemp("clean")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = tree / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    assert not (tree / "build").exists()
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("target", sorted(BENCH_TARGETS))
def test_bench_target_builds_what_its_benches_read(clean_tree, target):
    commands = dry_run(clean_tree, target)
    starts = [commands.find(word) for word in ("signoff sim", "signoff run") if word in commands]
    assert starts, f"make {target} runs no bench"
    first_bench = min(starts)
    for step in BENCH_TARGETS[target]:
        assert step in commands[:first_bench], f"make {target} runs a bench before {step}"


def test_search_dry_run_draws_the_core(clean_tree):
    assert "layout/mmd_core.py build/layout/mmd_core.gds" in dry_run(clean_tree, "search")


@pytest.mark.parametrize("target", ["crossings", "crossings-search", "power-long"])
def test_records_are_not_overwritten(clean_tree, target):
    for line in dry_run(clean_tree, target).splitlines():
        assert not ("tee" in line and " runs/" in line), line


def test_unknown_target_fails(clean_tree):
    result = subprocess.run(["make", "-n", "no-such-target"], cwd=clean_tree,
                            capture_output=True, text=True)
    assert result.returncode != 0
