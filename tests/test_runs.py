"""The record of a run's inputs: what it hashes, and when a folder counts as a run of the present inputs."""

import json

import pytest

from icpadlimits import CharacterisationError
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


def test_a_deck_whose_raw_file_ngspice_cannot_write_fails(tmp_path):
    deck = "* a raw file into a missing folder\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrite missing/run.raw\n.endc\n.end\n"
    with pytest.raises(CharacterisationError, match="it wrote no missing/run.raw"):
        runs.run(deck, tmp_path / "run")
    assert not (tmp_path / "run" / runs.RECORD).exists()


def test_a_deck_that_writes_its_raw_file_passes(tmp_path):
    deck = "* a raw file\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrite run.raw\n.endc\n.end\n"
    assert runs.run(deck, tmp_path / "run").raw.stat().st_size > 0


@pytest.mark.parametrize("code, text", [(0, "exit 0"), (1, "exit 1"), (-15, "killed by SIGTERM"), (-9, "killed by SIGKILL")])
def test_the_exit_of_ngspice_names_a_signal(code, text):
    assert runs.exit_text(code) == text
