import pytest

from kersamp import cputime
from kersamp.cputime import TimeError


def make_run(root, bench, point, name, text):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_deck_and_command_times(tmp_path):
    make_run(tmp_path, "read_m64", "tt", "run.log", "No. of Data Rows : 4\nTotal analysis time (seconds) = 412.5\n")
    make_run(tmp_path, "noise", "ss_hot", "command.log", "read_noise_m64_uv = 82\ncpu_s = 7.5\n")
    rows, missing = cputime.table(tmp_path / "spec")
    assert rows == [("noise", "ss_hot", 7.5), ("read_m64", "tt", 412.5)]
    assert missing == []
    text, total = cputime.render(rows, missing, "x")
    assert total == pytest.approx(420.0)
    assert "7.0 CPU minutes in 2 runs" in text


def test_two_analyses_are_added(tmp_path):
    folder = make_run(tmp_path, "read_m16", "tt", "run.log",
                      "Total analysis time (seconds) = 100\nTotal analysis time (seconds) = 50\n")
    assert cputime.seconds(folder) == pytest.approx(150.0)


def test_unfinished_and_garbled_runs_are_missing(tmp_path):
    make_run(tmp_path, "read_m64", "ff_hot", "run.log", "doAnalyses: TRAN:  Timestep too small\n")
    make_run(tmp_path, "flow", "tt", "command.log", "setup_slack_ns = 11\n")
    rows, missing = cputime.table(tmp_path / "spec")
    assert rows == []
    assert len(missing) == 2
    assert cputime.main(["--run", str(tmp_path)]) == 1


def test_absent_folder_fails(tmp_path):
    with pytest.raises(TimeError):
        cputime.table(tmp_path / "nothing")


def test_budget_marks_a_run_over_its_line_and_a_bench_without_one():
    lines = "\n".join(cputime.budget_table([("read_m64", "tt", 60 * (cputime.BUDGET["read_m64"][1] + 1)),
                                            ("stray", "tt", 60.0)]))
    read = lines.split("* - read_m64")[1].split("* - ")[0]
    assert "over" in read
    stray = lines.split("* - stray")[1].split("* - ")[0]
    assert "no budget line" in stray
    model = lines.split("* - model\n")[1].split("* - ")[0]
    assert "no run" in model


def test_two_run_folders_and_a_note(tmp_path):
    channel, core = tmp_path / "kersamp", tmp_path / "int_core"
    make_run(channel, "read_m64", "tt", "run.log", "Total analysis time (seconds) = 600\n")
    make_run(core, "int_core_step", "tt", "run.log", "Total analysis time (seconds) = 60\n")
    out = tmp_path / "cpu.rst"
    assert cputime.main(["--run", str(channel), str(core), "--out", str(out), "--note", "From run X."]) == 0
    text = out.read_text()
    assert "11.0 CPU minutes in 2 runs" in text
    assert text.rstrip().endswith("From run X.")
