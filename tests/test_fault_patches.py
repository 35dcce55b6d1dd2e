"""Each planted fault applies to the current sources exactly, with no fuzz."""

import glob
import os
import subprocess
import tomllib

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def planted():
    """Every patch that a configuration's [[fault]] entries name."""
    found = set()
    for path in glob.glob(os.path.join(ROOT, "signoff", "*.toml")):
        with open(path, "rb") as file:
            config = tomllib.load(file)
        found |= {entry["patch"] for entry in config.get("fault", []) if "patch" in entry}
    return found


def test_every_patch_is_planted_and_exists():
    print("the configurations plant every patch of tests/faults, and each exists")
    named = planted()
    assert named, "no configuration plants a fault"
    assert {os.path.relpath(path, ROOT) for path in PATCHES} == named


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_patch_applies_without_fuzz(path):
    print(f"dry run of {os.path.basename(path)} with no fuzz")
    with open(path) as file:
        assert file.readline().startswith("Deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--force", "-i", path],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower() and "offset" not in done.stdout.lower(), done.stdout


def test_a_stale_patch_fails(tmp_path):
    print("a patch whose context no longer matches must not apply")
    (tmp_path / "cell.spice").write_text("* cell\nxr a b gnd rppd w=1u l=2u\n")
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/cell.spice\n+++ b/cell.spice\n@@ -1,2 +1,2 @@\n * cell\n-xr a b gnd rppd w=1u l=3u\n+xr a b gnd rppd w=4u l=3u\n")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "--force", "-i", str(stale)],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
