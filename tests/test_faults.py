import glob
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_every_planted_fault_says_so_and_applies():
    assert len(PATCHES) >= 4
    for patch in PATCHES:
        with open(patch) as handle:
            assert handle.readline().startswith("Deliberate test bug"), patch
        check = subprocess.run(["git", "apply", "--check", patch], cwd=ROOT, capture_output=True, text=True)
        assert check.returncode == 0, f"{os.path.basename(patch)}: {check.stderr.strip()}"
