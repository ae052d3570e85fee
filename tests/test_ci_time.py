"""twinpump.ci_time: stage, bench and fault times of a CI run."""
import os

import pytest

from twinpump import ci_time
from twinpump.ci_time import TimeError


def run(folder, seconds, post=None):
    """A run folder whose run.log was written the given seconds after its deck."""
    folder.mkdir(parents=True)
    for name, offset in (("run.sp", 0), ("run.log", seconds)) + ((("post.log", post),) if post is not None else ()):
        (folder / name).write_text("")
        os.utime(folder / name, (1000 + offset, 1000 + offset))
    return folder


def stage_files(folder, **texts):
    folder.mkdir(exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.txt").write_text(text)
    return folder


def test_stages_read_back(tmp_path):
    folder = stage_files(tmp_path / "times", pytest="120.5 110.25 3.5\n", signoff="1500 2900.75 40\n")
    assert ci_time.stages(folder) == {"pytest": (120.5, 110.25, 3.5), "signoff": (1500.0, 2900.75, 40.0)}


def test_failed_stage_is_timed_all_the_same(tmp_path):
    folder = stage_files(tmp_path / "times", check="Command exited with non-zero status 1\n4.1 3.8 0.5\n")
    assert ci_time.stages(folder) == {"check": (4.1, 3.8, 0.5)}


@pytest.mark.parametrize("text", ["120.5 110.25\n", "120.5 lots 3.5\n", "1 2 3\n1 2 3\n", "\n",
                                  "Command exited with non-zero status 1\n", "Command terminated by signal 9\n1 2 3\n"])
def test_bad_stage_files_fail(tmp_path, text):
    folder = stage_files(tmp_path / "times", pytest=text)
    with pytest.raises(TimeError, match="pytest.txt does not hold one line"):
        ci_time.stages(folder)


def test_empty_or_missing_times_folder_fails(tmp_path):
    with pytest.raises(TimeError, match="is not a folder"):
        ci_time.stages(tmp_path / "times")
    (tmp_path / "times").mkdir()
    with pytest.raises(TimeError, match="holds no stage"):
        ci_time.stages(tmp_path / "times")


def test_run_ends_at_its_last_log(tmp_path):
    assert ci_time.run_seconds(run(tmp_path / "a", 5.0)) == 5.0
    assert ci_time.run_seconds(run(tmp_path / "b", 5.0, post=7.0)) == 7.0
    assert ci_time.run_seconds(run(tmp_path / "c", 0.0)) == 0.0


def test_log_older_than_its_deck_fails(tmp_path):
    with pytest.raises(TimeError, match="older than its deck"):
        ci_time.run_seconds(run(tmp_path / "a", -1.0))


def test_run_without_log_fails(tmp_path):
    folder = run(tmp_path / "a", 5.0)
    (folder / "run.log").unlink()
    with pytest.raises(TimeError, match="no run.sp or no run.log"):
        ci_time.run_seconds(folder)


@pytest.mark.parametrize("first, second, longest", [(3.0, 8.0, "tt_sample_2"), (8.0, 3.0, "tt_sample_1")])
def test_longest_run_in_either_order(tmp_path, first, second, longest):
    run(tmp_path / "branch_mc" / "tt_sample_1", first)
    run(tmp_path / "branch_mc" / "tt_sample_2", second)
    assert ci_time.benches(tmp_path) == {"branch_mc": (2, 11.0, longest, 8.0)}


def test_bench_without_runs_fails(tmp_path):
    (tmp_path / "branch_dc").mkdir()
    with pytest.raises(TimeError, match="holds no run"):
        ci_time.benches(tmp_path)


def test_missing_spec_folder_fails(tmp_path):
    with pytest.raises(TimeError, match="is not a folder"):
        ci_time.benches(tmp_path / "spec")


def test_fault_from_first_command_to_last_log(tmp_path):
    fault = tmp_path / "dn_sink_cut"
    fault.mkdir()
    for name, when in (("patch.log.cmd", 100), ("patch.log", 101), ("build.log.cmd", 101), ("build.log", 160)):
        (fault / name).write_text("")
        os.utime(fault / name, (when, when))
    run(fault / "run" / "spec" / "branch_dc" / "tt", 30.0)
    os.utime(fault / "run" / "spec" / "branch_dc" / "tt" / "run.log", (1030, 1030))
    wall, simulated = ci_time.faults(tmp_path)["dn_sink_cut"]
    assert wall == 1030 - 100 and simulated == 30.0


def test_fault_without_command_fails(tmp_path):
    (tmp_path / "ring_segment_cut").mkdir()
    with pytest.raises(TimeError, match="holds no command"):
        ci_time.faults(tmp_path)


def test_rate_by_hand(tmp_path):
    run(tmp_path / "branch_train" / "tt", 600.0)
    run(tmp_path / "branch_train" / "ss_cold", 900.0)
    rates = ci_time.rates(ci_time.benches(tmp_path), ["branch_train=300"])
    assert rates["branch_train"] == pytest.approx(1500 / 600)


@pytest.mark.parametrize("pair, problem", [("branch_train", "is not BENCH=NS"), ("branch_train=0", "positive NS"),
                                           ("branch_train=ten", "positive NS"), ("quad_charge=3", "no run of")])
def test_bad_rate_pairs_fail(tmp_path, pair, problem):
    run(tmp_path / "branch_train" / "tt", 600.0)
    with pytest.raises(TimeError, match=problem):
        ci_time.rates(ci_time.benches(tmp_path), [pair])


def test_main_prints_each_part(tmp_path, capsys):
    stage_files(tmp_path / "times", pytest="120 110 3\n")
    run(tmp_path / "signoff" / "spec" / "branch_dc" / "tt", 12.0)
    fault = tmp_path / "signoff" / "faults" / "abba_as_aabb"
    fault.mkdir(parents=True)
    (fault / "build.log.cmd").write_text("")
    assert ci_time.main([str(tmp_path / "times"), str(tmp_path / "signoff")]) == 0
    out = capsys.readouterr().out
    assert "pytest" in out and "branch_dc" in out and "abba_as_aabb" in out


def test_main_fails_on_a_missing_part(tmp_path, capsys):
    stage_files(tmp_path / "times", pytest="120 110 3\n")
    run(tmp_path / "signoff" / "spec" / "branch_dc" / "tt", 12.0)
    assert ci_time.main([str(tmp_path / "times"), str(tmp_path / "signoff")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and len(err.splitlines()) == 1 and "faults" in err
