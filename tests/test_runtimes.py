"""The run-time report that CI prints after each signoff run."""
import os

import runtimes


def make_run(root, bench, run, seconds=None, log="run.log"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    if seconds is not None:
        (folder / log).write_text("done\n")
        start = os.path.getmtime(folder / f"{log}.cmd")
        os.utime(folder / log, (start + seconds, start + seconds))


def test_longest_first(tmp_path, capsys):
    make_run(tmp_path, "wake", "typ", 120)
    make_run(tmp_path, "sine", "typ", 1500)
    assert runtimes.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "  sine typ: 25.0 min"
    assert lines[2] == "  wake typ: 2.0 min"
    assert lines[3] == "  2 runs, 27.0 core-minutes in all"


def test_unreadable_run_fails(tmp_path, capsys):
    make_run(tmp_path, "wake", "typ", 120)
    make_run(tmp_path, "sine", "typ")
    assert runtimes.main([str(tmp_path)]) == 1
    assert "sine typ: unreadable" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    assert runtimes.main([str(tmp_path)]) == 1


def test_command_bench_is_timed_by_its_own_log(tmp_path, capsys):
    make_run(tmp_path, "wake", "typ", 120)
    make_run(tmp_path, "model", "slow", 300, log="command.log")
    assert runtimes.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == "  model slow: 5.0 min"
    assert lines[2] == "  wake typ: 2.0 min"


def test_command_bench_without_its_end_fails(tmp_path, capsys):
    make_run(tmp_path, "model", "slow", log="command.log")
    assert runtimes.main([str(tmp_path)]) == 1
    assert "model slow: unreadable" in capsys.readouterr().out
