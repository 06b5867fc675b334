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


class _Setting:
    def __init__(self, signoff, netlist_file=None):
        self.signoff, self.netlist_file = signoff, netlist_file


def test_source_names_the_extracted_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* rx\n.subckt rx A B\n.ends\n* mux16, extracted by Magic\n.subckt mux16 A\n.ends\n"
                       "* fine, extracted by Magic\n.subckt fine A\n.ends\n")
    assert revision.source(_Setting(True, netlist)) == "mux16 and fine extracted, other blocks schematic"
    netlist.write_text(netlist.read_text().replace("* fine, extracted by Magic\n", "* fine\n"))
    assert revision.source(_Setting(True, netlist)) == "mux16 extracted, other blocks schematic"


def test_source_of_a_schematic_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* mux16\n.subckt mux16 A\n* no block here is extracted by anyone\n.ends\n")
    assert revision.source(_Setting(True, netlist)) == "schematic"
    assert revision.source(_Setting(False)) == "schematic"
