import pytest

from titrate.time_table import LogError, format_table, gather, main, read_account

ACCOUNT = """Total elapsed time (seconds) = {elapsed}
Transient timepoints = {points}
Accepted timepoints = 100
Rejected timepoints = 20
Total analysis time (seconds) = {seconds}
Transient analysis time = {seconds}
"""


def write_run(root, config, bench, run, text):
    folder = root / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


def write_config(tmp_path, name, benches):
    lines = []
    for bench, kind in benches.items():
        key = "deck = \"benches/x.sp\"" if kind == "deck" else "command = \"true\""
        lines.append(f"[[bench]]\nname = \"{bench}\"\n{key}\n")
    path = tmp_path / f"{name}.toml"
    path.write_text("\n".join(lines))
    return path


def test_account_of_one_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\n" + ACCOUNT.format(elapsed=12.5, points=120, seconds=12.1))
    assert read_account(log) == (pytest.approx(12.1), 120)


def test_accounts_after_each_reset_add_up(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(ACCOUNT.format(elapsed=1, points=1000, seconds=2.0)
                   + ACCOUNT.format(elapsed=3, points=500, seconds=1.5))
    assert read_account(log) == (pytest.approx(3.5), 1500)


def test_log_without_account_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nNo. of Data Rows : 1173\n")
    with pytest.raises(LogError):
        read_account(log)


def test_garbled_account_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 12x4\nTotal analysis time (seconds) = 3.0\n")
    with pytest.raises(LogError):
        read_account(log)


def test_half_an_account_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 1200\n")
    with pytest.raises(LogError):
        read_account(log)


def test_table_sums_runs_and_reports_missing(tmp_path):
    config = write_config(tmp_path, "rail", {"core": "deck", "loop_step": "deck"})
    out = tmp_path / "out"
    write_run(out, "rail", "core", "tt", ACCOUNT.format(elapsed=1, points=70000, seconds=300.0))
    write_run(out, "rail", "core", "ss_cold", ACCOUNT.format(elapsed=1, points=72000, seconds=310.5))
    write_run(out, "rail", "loop_step", "tt", ACCOUNT.format(elapsed=1, points=60000, seconds=200.0))
    write_run(out, "rail", "loop_step", "ff_hot", "ngspice stopped\n")
    rows, missing, silent = gather(out, [config])
    core = next(row for row in rows if row["bench"] == "core")
    step = next(row for row in rows if row["bench"] == "loop_step")
    assert (core["runs"], core["missing"], core["points"]) == (2, 0, 142000)
    assert core["seconds"] == pytest.approx(610.5)
    # the run without an account is reported, not counted as zero
    assert (step["runs"], step["missing"], step["points"]) == (2, 1, 60000)
    assert len(missing) == 1 and "ff_hot" in str(missing[0][0])
    assert silent == []
    text = format_table(rows, missing, silent)
    assert "142,000" in text and "missing:" in text


def test_bench_with_no_account_at_all_is_not_zero(tmp_path):
    config = write_config(tmp_path, "rail", {"core": "deck"})
    out = tmp_path / "out"
    write_run(out, "rail", "core", "tt", "Circuit: x\n")
    rows, missing, _ = gather(out, [config])
    assert rows[0]["counted"] == 0 and len(missing) == 1
    line = next(line for line in format_table(rows, missing, []).splitlines()
                if line.startswith("rail") and "core" in line)
    assert line.split()[-2:] == ["-", "-"]


def test_run_folder_without_log_is_missing(tmp_path):
    config = write_config(tmp_path, "rail", {"core": "deck"})
    out = tmp_path / "out"
    write_run(out, "rail", "core", "tt", None)
    rows, missing, _ = gather(out, [config])
    assert rows[0]["missing"] == 1 and len(missing) == 1


def test_command_bench_without_ngspice_is_listed_apart(tmp_path):
    config = write_config(tmp_path, "rail", {"core": "deck", "sar_bench": "command"})
    out = tmp_path / "out"
    write_run(out, "rail", "core", "tt", ACCOUNT.format(elapsed=1, points=100, seconds=1.0))
    write_run(out, "rail", "sar_bench", "tt", "failures = 0\n")
    rows, missing, silent = gather(out, [config])
    assert [row["bench"] for row in rows] == ["core"]
    assert missing == [] and silent == ["rail/sar_bench"]


def test_main_fails_on_missing_account(tmp_path, capsys):
    config = write_config(tmp_path, "rail", {"core": "deck"})
    out = tmp_path / "out"
    write_run(out, "rail", "core", "tt", ACCOUNT.format(elapsed=1, points=100, seconds=1.0))
    write_run(out, "rail", "core", "ss_cold", "")
    assert main([str(out), str(config)]) == 1
    assert "missing:" in capsys.readouterr().out


def test_main_fails_without_runs(tmp_path):
    config = write_config(tmp_path, "rail", {"core": "deck"})
    assert main([str(tmp_path / "out"), str(config)]) == 1


def test_included_configuration_adds_its_benches(tmp_path):
    base = write_config(tmp_path, "rail", {"core": "deck"})
    sweep = tmp_path / "accuracy.toml"
    sweep.write_text(f"include = \"{base}\"\n[[bench]]\nname = \"core_ref\"\ndeck = \"x.sp\"\n")
    out = tmp_path / "out"
    write_run(out, "accuracy", "core", "tt", ACCOUNT.format(elapsed=1, points=10, seconds=1.0))
    write_run(out, "accuracy", "core_ref", "tt", ACCOUNT.format(elapsed=1, points=30, seconds=3.0))
    rows, _, _ = gather(out, [sweep])
    assert [(row["bench"], row["points"]) for row in rows] == [("core", 10), ("core_ref", 30)]


def test_runs_of_one_signoff_sim(tmp_path):
    config = write_config(tmp_path, "accuracy", {"core": "deck", "core_ref": "deck"})
    out = tmp_path / "sim"
    for bench, points in (("core", 70000), ("core_ref", 190000)):
        folder = out / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(ACCOUNT.format(elapsed=1, points=points, seconds=1.0))
    rows, missing, _ = gather(out, [config], sim=True)
    assert [(row["bench"], row["points"]) for row in rows] == [("core", 70000), ("core_ref", 190000)]
    assert missing == []


def test_fault_runs_get_rows_of_their_own(tmp_path):
    config = write_config(tmp_path, "rail", {"ldo_loop": "deck"})
    out = tmp_path / "out"
    write_run(out, "rail", "ldo_loop", "tt", ACCOUNT.format(elapsed=1, points=0, seconds=2.0))
    fault = out / "rail" / "faults" / "ldo_miller_quarter"
    write_run(fault, "", "ldo_loop", "tt", ACCOUNT.format(elapsed=1, points=0, seconds=3.0))
    rows, missing, _ = gather(out, [config])
    assert [(row["config"], row["seconds"]) for row in rows] == [
        ("rail", 2.0), ("rail/faults/ldo_miller_quarter", 3.0)]
    assert missing == []
