# ------------------------------------------------------------------------------
# provenance.py : commit that a generated document was run on
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ProvenanceError(RuntimeError):
    pass


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise ProvenanceError(f"git {' '.join(arguments)}: {done.stderr.strip() or done.returncode}")
    return done


def commit():
    """'commit abc1234', with a note when tracked files outside doc/ differ from it."""
    head = git("rev-parse", "--short=7", "HEAD")
    if head.returncode != 0 or not head.stdout.strip():
        raise ProvenanceError("no git commit to name; run from a clone of the project")
    changed = git("diff", "--name-only", "HEAD", "--", ".", ":(exclude)doc").stdout.split()
    named = f"commit {head.stdout.strip()}"
    if changed:
        named += f" with uncommitted changes to {', '.join(changed[:3])}" + (" and others" if len(changed) > 3 else "")
    return named
