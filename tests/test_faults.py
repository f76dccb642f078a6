"""The planted faults (tests/faults/*.patch, named by the [[fault]] entries of signoff/): each one
says first that it is a deliberate test bug, and applies to a copy of the present tree with
patch -p1, without offset or fuzz, so that its hunks and its header still describe the tree."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


class PatchError(Exception):
    pass


def patched_files(text: str) -> list[str]:
    """The paths (inside the tree) that a -p1 unified diff changes, from its '+++ b/...' lines."""
    paths = [m.group(1) for m in re.finditer(r"^\+\+\+ b/(\S+)", text, re.M)]
    if not paths:
        raise PatchError("no '+++ b/PATH' line: not a -p1 unified diff")
    return paths


def apply_to_copy(patch: Path, dest: Path, dry_run: bool = True) -> str:
    """Copy the files that the patch changes from the tree to dest and apply it there
    (patch -p1 -F0); raise PatchError unless it applies with neither offset nor fuzz."""
    text = patch.read_text()
    for rel in patched_files(text):
        src = ROOT / rel
        if not src.is_file():
            raise PatchError(f"{patch.name}: {rel} is not in the tree")
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, dest / rel)
    args = ["patch", "-p1", "-F0", "--no-backup-if-mismatch"] + (["--dry-run"] if dry_run else [])
    r = subprocess.run(args, input=text, cwd=dest, capture_output=True, text=True)
    if r.returncode != 0 or "offset" in r.stdout or "fuzz" in r.stdout.lower():
        raise PatchError(f"{patch.name}: {r.stdout.strip()} {r.stderr.strip()}")
    return r.stdout


def test_there_are_four_faults():
    # the specification's four: two in circuits, one in the logic, one in the layout
    assert len(FAULTS) == 4, [p.name for p in FAULTS]


@pytest.mark.parametrize("patch", FAULTS, ids=lambda p: p.stem)
def test_fault_says_it_is_a_test_bug_and_applies_cleanly(patch, tmp_path):
    assert patch.read_text().startswith("This is a deliberate test bug")
    out = apply_to_copy(patch, tmp_path)
    assert "checking file" in out


def test_a_stale_or_garbled_patch_fails(tmp_path):
    good = (ROOT / "tests" / "faults" / "vwin_lo_ref_wrong_tap.patch").read_text()
    stale = tmp_path / "stale.patch"
    stale.write_text(good.replace(" XRLPb RLP1 RLP2 VSS", " XRLPb RLP1 RLP9 VSS"))
    with pytest.raises(PatchError):
        apply_to_copy(stale, tmp_path / "a")
    truncated = tmp_path / "truncated.patch"
    truncated.write_text(good.split("--- a/")[0])
    with pytest.raises(PatchError):
        apply_to_copy(truncated, tmp_path / "b")


def test_vwin_fault_moves_one_name_to_the_tap_below_ldn(tmp_path):
    """vwin_lo_ref_wrong_tap: only the first tie resistor of LO's reference changes, from LDN to
    RB1, and RB1 is the string's node next below LDN (one 36.69 um piece of VSS..LDN's ten)."""
    apply_to_copy(ROOT / "tests" / "faults" / "vwin_lo_ref_wrong_tap.patch", tmp_path, dry_run=False)
    before = (ROOT / "circuits" / "odtap_vwin.spice").read_text().splitlines()
    after = (tmp_path / "circuits" / "odtap_vwin.spice").read_text().splitlines()
    changed = [(a, b) for a, b in zip(before, after) if a != b]
    assert len(before) == len(after) and len(changed) == 1
    assert changed[0][0].startswith("XRLPa LDN RLP1 VSS ")
    assert changed[0][1].startswith("XRLPa RB1 RLP1 VSS ")
    assert any(line.startswith("XRBa LDN RB1 VSS ") for line in before)
