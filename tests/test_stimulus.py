import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

import stimulus  # noqa: E402


@pytest.mark.parametrize("name", ["int1_linearity.stim", "int1_step.stim", "late_decision.stim", "model_steps.stim"])
def test_committed_stimulus_matches_generator(tmp_path, name):
    (tmp_path / "bench").mkdir()
    stimulus.main_into(tmp_path)
    assert (tmp_path / "bench" / name).read_text() == (ROOT / "bench" / name).read_text()


def test_groups_stay_in_range():
    table = stimulus.cycles(stimulus.linearity_groups())
    assert sum(1 for _, _, held in table if not held) > 40


def test_group_out_of_range_is_refused():
    with pytest.raises(ValueError):
        stimulus.cycles([[(1.0, -1), (1.0, -1), (1.0, -1)]])


def test_each_input_at_both_levels():
    measured = {(x, d) for group in stimulus.linearity_groups() for x, d in group}
    inputs = {round(0.1 * step - 1.0, 1) for step in range(21)}
    assert {(x, d) for x in inputs for d in (1, -1)} <= measured


def test_model_groups_spread_the_states():
    groups = stimulus.model_groups()
    reached = []
    for group in groups[:-2]:
        first, second = stimulus.loop_states([x for x, _ in group], [d for _, d in group])
        assert abs(first).max() <= stimulus.MODEL_U1 and abs(second).max() <= stimulus.MODEL_U2
        reached += list(first)
    assert min(reached) < -1.0 and max(reached) > 1.0


def test_model_overload_groups_leave_the_range():
    table = stimulus.model_cycles(stimulus.model_groups())
    assert sum(1 for _, _, held in table if held) == stimulus.START + stimulus.MODEL_RUNS + 3
    assert table[-9:-1] == [(1.0, -1, True)] + [(1.0, -1, False)] * 3 + [(-1.0, 1, True)] + [(-1.0, 1, False)] * 3


def test_longer_model_record_starts_with_the_shorter_one():
    short, long = stimulus.model_groups(2), stimulus.model_groups(6)
    assert len(long) == 6 + 2
    assert long[:2] == short[:2] and long[-2:] == short[-2:]
    for group in long[:-2]:
        first, second = stimulus.loop_states([x for x, _ in group], [d for _, d in group])
        assert len(group) == stimulus.MODEL_RUN_CYCLES
        assert abs(first).max() <= stimulus.MODEL_U1 and abs(second).max() <= stimulus.MODEL_U2


def test_model_stimulus_names_its_runs(tmp_path):
    (tmp_path / "bench").mkdir()
    stimulus.main_into(tmp_path, model_runs=4)
    text = (tmp_path / "bench/model_steps.stim").read_text()
    assert ".param stim_runs=4\n" in text
    assert f".param stim_cycles={stimulus.START + 4 * stimulus.MODEL_RUN_CYCLES + 9}\n" in text


def test_bench_stimulus_names_its_first_group(tmp_path):
    (tmp_path / "bench").mkdir()
    stimulus.main_into(tmp_path)
    for name in ("int1_linearity.stim", "int1_step.stim", "late_decision.stim"):
        text = (tmp_path / "bench" / name).read_text()
        assert f".param stim_start={stimulus.BENCH_START}\n" in text
    assert "stim_start" not in (tmp_path / "bench/model_steps.stim").read_text()


def test_reset_held_through_the_start_cycles_only():
    table = stimulus.cycles(stimulus.step_groups(), stimulus.BENCH_START)
    _, _, reset = stimulus.waveforms(table, start=stimulus.BENCH_START)
    level = dict(reset)
    for index in range(len(table)):
        after_p1 = index * stimulus.PERIOD + stimulus.P1_FALL - 0.5e-9 + stimulus.EDGE
        assert level[after_p1] == (1.0 if index < stimulus.BENCH_START else 0.0)
