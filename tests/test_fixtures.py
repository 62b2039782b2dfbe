"""Every test input is committed: a clean clone holds each file of tests/cases and tests/fixtures, byte for byte,
also those .gitignore hides (.log, .def, .spef fixtures are added with `git add -f`)."""
import subprocess
from pathlib import Path

from ulvbootlabs import ROOT

FOLDERS = ("tests/cases", "tests/fixtures")


def missing_on_clean_clone(repo: Path, clone: Path, folders=FOLDERS) -> list[str]:
    """Files under the folders in the work tree that a clone of the repository's HEAD lacks or holds otherwise."""
    subprocess.run(["git", "clone", "-q", "--no-hardlinks", str(repo), str(clone)], check=True,
                   capture_output=True, stdin=subprocess.DEVNULL)
    out = []
    for folder in folders:
        for f in sorted((repo / folder).rglob("*")):
            if f.is_file() and "__pycache__" not in f.parts:
                rel = f.relative_to(repo)
                c = clone / rel
                if not c.is_file() or c.read_bytes() != f.read_bytes():
                    out.append(str(rel))
    return out


def test_every_fixture_is_on_a_clean_clone(tmp_path):
    assert (ROOT / ".git").exists(), "the tests run in a git checkout of the project"
    assert missing_on_clean_clone(ROOT, tmp_path / "clone") == []


def test_ignored_fixture_not_forced_is_caught(tmp_path):
    """Planted: a repository whose .gitignore hides *.log; a forced .log fixture is found on the clone, one only
    on disk is reported missing."""
    repo = tmp_path / "repo"
    (repo / "tests/fixtures").mkdir(parents=True)
    (repo / ".gitignore").write_text("*.log\n*.def\n*.spef\n")
    for name in ("forced.log", "left.log", "plain.txt"):
        (repo / "tests/fixtures" / name).write_text(name)

    def git(*a):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *a], cwd=repo, check=True,
                       capture_output=True, stdin=subprocess.DEVNULL)

    git("init", "-q")
    git("add", ".gitignore", "tests/fixtures/plain.txt")
    git("add", "-f", "tests/fixtures/forced.log")
    git("commit", "-qm", "fixtures")
    assert missing_on_clean_clone(repo, tmp_path / "clone") == ["tests/fixtures/left.log"]


def test_gitignore_hides_the_tool_outputs():
    lines = (ROOT / ".gitignore").read_text().split()
    assert {"*.spef", "*.def", "*.log"} <= set(lines)
