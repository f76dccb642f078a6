"""A throw-away git repository for the tests of the scripts that name a clean commit
(tests/test_runinfo.py, tests/test_layout_plot.py)."""
from __future__ import annotations

import os
import subprocess
from pathlib import Path


def git(repo: Path, *args: str, when: int | None = None) -> str:
    """git in repo with a fixed user; when (seconds) dates the commit."""
    env = dict(os.environ)
    if when is not None:
        env.update(GIT_COMMITTER_DATE=f"@{when} +0000", GIT_AUTHOR_DATE=f"@{when} +0000")
    return subprocess.run(["git", "-C", str(repo), "-c", "user.name=t", "-c", "user.email=t@t",
                           *args], check=True, capture_output=True, text=True, env=env).stdout.strip()


def make_repo(tmp_path: Path, files: dict[str, str], when: int | None = None) -> Path:
    """tmp_path/p with these files (path: text) and build/ ignored, committed once."""
    r = tmp_path / "p"
    r.mkdir(parents=True, exist_ok=True)
    for name, text in {**files, ".gitignore": "build/\n"}.items():
        (r / name).parent.mkdir(parents=True, exist_ok=True)
        (r / name).write_text(text)
    git(tmp_path, "init", "-q", str(r))
    git(r, "add", ".")
    git(r, "commit", "-q", "-m", "first", when=when)
    return r
