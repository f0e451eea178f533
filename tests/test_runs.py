"""The record of a run's inputs: what it hashes, and when a folder counts as a run of the present inputs."""

import json

from icpadlimits.spice import runs


def library(tmp_path):
    (tmp_path / "cards.lib").write_text(".model dx d is=1e-14\n")
    (tmp_path / "corner.lib").write_text(".lib typ\n.include cards.lib\n.endl typ\n")
    return f'.lib {tmp_path / "corner.lib"} typ\n'


def finished(folder, deck):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("")
    (folder / runs.RECORD).write_text(json.dumps(runs.inputs(deck)))


def test_a_file_that_an_included_library_includes_is_hashed(tmp_path):
    deck = library(tmp_path) + "* a deck\n"
    included = runs.inputs(deck)["included"]
    assert sorted(path.split("/")[-1] for path in included) == ["cards.lib", "corner.lib"]


def test_a_change_two_includes_down_makes_the_folder_stale(tmp_path):
    deck, folder = library(tmp_path) + "* a deck\n", tmp_path / "run"
    finished(folder, deck)
    assert runs.current(folder, deck)
    (tmp_path / "cards.lib").write_text(".model dx d is=2e-14\n")
    assert not runs.current(folder, deck)


def test_a_folder_without_its_record_or_of_another_deck_is_not_current(tmp_path):
    deck, folder = library(tmp_path) + "* a deck\n", tmp_path / "run"
    finished(folder, deck)
    assert not runs.current(folder, deck + "* another line\n")
    (folder / runs.RECORD).unlink()
    assert not runs.current(folder, deck)
