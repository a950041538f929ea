import pytest

from kersamp import cputime
from kersamp.cputime import TimeError


def make_run(root, bench, point, name, text):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / name).write_text(text)
    return folder


def test_deck_and_command_times(tmp_path):
    make_run(tmp_path, "read_m64", "tt", "run.log", "No. of Data Rows : 4\nTotal analysis time (seconds) = 402.5\n")
    make_run(tmp_path, "noise", "ss_hot", "command.log", "read_noise_m64_uv = 82\ncpu_s = 7.5\n")
    make_run(tmp_path, "int_core_step", "tt", "run.log", "Total analysis time (seconds) = 10\n")
    rows, missing = cputime.table(tmp_path / "spec")
    assert rows == [("int_core_step", "tt", 10.0), ("noise", "ss_hot", 7.5), ("read_m64", "tt", 402.5)]
    assert missing == []
    text, total = cputime.render(rows, missing, "x")
    assert total == pytest.approx(420.0)
    assert "7.0 CPU minutes in 3 runs, 42 times int_core_step at tt (10.0 s)" in text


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


def bench_row(lines, bench):
    return lines.split(f"* - {bench}\n")[1].split("* - ")[0]


def test_budget_marks_a_run_over_its_line_and_a_bench_without_one():
    reference = 20.0
    lines = "\n".join(cputime.budget_table([("read_m64", "tt", reference * (cputime.BUDGET["read_m64"][1] + 1)),
                                            ("stray", "tt", 60.0)], reference))
    assert "over" in bench_row(lines, "read_m64")
    assert "no budget line" in bench_row(lines, "stray")
    assert "no run" in bench_row(lines, "model")


def test_a_run_over_a_tenth_of_the_total_is_marked():
    reference = 10.0
    rows = [("read_m64", point, reference * 30) for point in ("tt", "ss_cold", "ss_hot", "ff_hot")]
    rows += [("offset", f"tt sample {sample}", reference * 5) for sample in range(1, 21)]
    lines = "\n".join(cputime.budget_table(rows, reference))
    # 30 of 220 runs of the reference is 13.6% of the total
    assert "13.6%" in bench_row(lines, "read_m64")
    assert "share" in bench_row(lines, "read_m64")
    assert "share" not in bench_row(lines, "offset")
    lines = "\n".join(cputime.budget_table(rows + [("flow", "tt", reference * 200)], reference))
    assert "share" not in bench_row(lines, "read_m64")


def test_missing_reference_fails(tmp_path):
    make_run(tmp_path, "read_m64", "tt", "run.log", "Total analysis time (seconds) = 600\n")
    rows, missing = cputime.table(tmp_path / "spec")
    with pytest.raises(TimeError, match="speed reference"):
        cputime.render(rows, missing, "x")


def test_two_run_folders_and_a_note(tmp_path):
    channel, core = tmp_path / "kersamp", tmp_path / "int_core"
    make_run(channel, "read_m64", "tt", "run.log", "Total analysis time (seconds) = 600\n")
    make_run(core, "int_core_step", "tt", "run.log", "Total analysis time (seconds) = 60\n")
    out = tmp_path / "cpu.rst"
    assert cputime.main(["--run", str(channel), str(core), "--out", str(out), "--note", "From run X."]) == 0
    text = out.read_text()
    assert "11.0 CPU minutes in 2 runs, 11 times int_core_step at tt (60.0 s)" in text
    assert text.rstrip().endswith("From run X.")
