import subprocess

from burtap import revision


def test_commit_outside_git(monkeypatch, tmp_path):
    monkeypatch.setattr(revision.kit, "ROOT", tmp_path)
    assert revision.commit() == "no git"


def test_commit_names_a_dirty_tree(monkeypatch, tmp_path):
    def git(*arguments):
        subprocess.run(["git", *arguments], cwd=tmp_path, check=True, capture_output=True)

    git("init", "-q")
    (tmp_path / "file.txt").write_text("one\n")
    git("add", "file.txt")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-qm", "one")
    monkeypatch.setattr(revision.kit, "ROOT", tmp_path)
    clean = revision.commit()
    assert len(clean) >= 7 and "+" not in clean
    (tmp_path / "file.txt").write_text("two\n")
    assert revision.commit() == f"{clean}+changes"
