"""The record of a run's inputs, the lock of a build folder, and file system errors as one line."""

import errno
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from icpadlimits import CharacterisationError, cli
from icpadlimits.spice import runs


def library(tmp_path):
    (tmp_path / "cards.lib").write_text(".model dx d is=1e-14\n")
    (tmp_path / "corner.lib").write_text(".lib typ\n.include cards.lib\n.endl typ\n")
    return f'.lib {tmp_path / "corner.lib"} typ\n'


def finished(folder, deck):
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text("* a log\n")
    runs.write_record(folder, deck)


def test_a_file_that_an_included_library_includes_is_hashed(tmp_path):
    deck = library(tmp_path) + "* a deck\n"
    included = runs.inputs(deck, tmp_path)["included"]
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


DECK = "* a raw file\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nwrite run.raw\n.endc\n.end\n"
CELL = "sg13g2_IOPadOut4mA"
# One line of Python, since the holder's command line is part of the refusal, which is one line.
HOLD = "import sys; from icpadlimits.spice import runs; lock = runs.build_lock(sys.argv[1]); lock.__enter__(); print('held', flush=True); sys.stdin.read()"


def test_a_second_flow_into_a_build_folder_is_refused_and_a_crashed_one_leaves_no_lock(tmp_path):
    build = tmp_path / "build"
    first = subprocess.Popen([sys.executable, "-c", HOLD, str(build)], stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert first.stdout.readline() == "held\n"
        with pytest.raises(CharacterisationError, match=rf"{build} is in use by process {first.pid}: .* -c ") as refused:
            with runs.build_lock(build):
                pass
        assert "\n" not in str(refused.value)
    finally:
        first.kill()
        first.communicate()
    with runs.build_lock(build):
        pass


def test_a_full_disk_names_the_file_and_the_reason(tmp_path, monkeypatch):
    def full(path, *args, **kwargs):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))

    monkeypatch.setattr(Path, "write_text", full)
    with pytest.raises(CharacterisationError, match=re.escape(f"cannot write {tmp_path / 'run' / 'deck.sp'}: No space left on device")):
        runs.run(DECK, tmp_path / "run")
    assert not (tmp_path / "run" / runs.RECORD).exists()


def unwritable_build(tmp_path):
    """A build folder in a read-only folder, or below a file when read-only stops no write, as for root."""
    shut = tmp_path / "shut"
    shut.mkdir()
    shut.chmod(0o555)
    try:
        (shut / "probe").touch()
    except PermissionError:
        return shut / "build", os.strerror(errno.EACCES)
    shut.chmod(0o755)
    (tmp_path / "file").write_text("")
    return tmp_path / "file" / "build", os.strerror(errno.ENOTDIR)


def test_an_unwritable_build_folder_is_one_line(tmp_path, capsys):
    build, reason = unwritable_build(tmp_path)
    assert cli.main(["run", "--build", str(build), "--cells", CELL, "--corners", "tt", "--stages", "netlist"]) == 1
    error, = capsys.readouterr().err.splitlines()
    assert error.startswith(f"icpadlimits: cannot lock the build folder {build}") and error.endswith(f": {reason}")


def test_a_full_disk_while_writing_the_netlists_is_one_line(tmp_path, monkeypatch):
    from icpadlimits.spice import netlist

    def full(path, *args, **kwargs):
        raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(path))

    monkeypatch.setattr(Path, "write_text", full)
    with pytest.raises(CharacterisationError, match="cannot write .*sg13g2_io_pads.sp: No space left on device"):
        netlist.write_plain(tmp_path)
