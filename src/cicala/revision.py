"""The commit of the project's tree, for the provenance lines of generated files."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class RevisionError(Exception):
    pass


def tree_revision(root=ROOT):
    """Short commit of HEAD, with '+changes' when the working tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (FileNotFoundError, subprocess.CalledProcessError) as error:
        raise RevisionError(f"cannot read the commit of the tree: {error}") from None
    return commit + ("+changes" if changes else "")
