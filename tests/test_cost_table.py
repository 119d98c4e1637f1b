import pytest

from benches import cost_table


def bench_run(root, bench, condition, text):
    folder = root / bench / condition
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_table_sums_the_spec_and_fault_runs(tmp_path):
    bench_run(tmp_path / "spec", "vco", "tt", "fmin_ghz = 2.8\ncpu_s = 120.0\nwall_s = 150.0\n")
    bench_run(tmp_path / "spec", "vco", "ss_temp_-40", "cpu_s = 180.0\nwall_s = 200.0\n")
    bench_run(tmp_path / "spec", "model", "ss", "cpu_s = 600\nwall_s = 30\n")
    bench_run(tmp_path / "faults" / "slip" / "run" / "spec", "model", "tt", "wall_s = 90\ncpu_s = 60\n")
    lines = cost_table.table(tmp_path)
    assert "| model | 0.0 | 10.0 | 0.0 | 0.0 | 1.0 | 1.5 |" in lines
    assert "| vco | 2.0 | 0.0 | 0.0 | 3.0 | 0.0 | 3.3 |" in lines
    assert lines[-1] == "| all | 2.0 | 10.0 | 0.0 | 3.0 | 1.0 | 16.0 in all |"


def test_a_run_without_its_cost_fails(tmp_path):
    bench_run(tmp_path / "spec", "vco", "tt", "cpu_s = 120.0\n")
    with pytest.raises(cost_table.CostError):
        cost_table.table(tmp_path)


def test_a_garbled_cost_fails(tmp_path):
    bench_run(tmp_path / "spec", "vco", "tt", "cpu_s = 1.2.3\nwall_s = 4\n")
    with pytest.raises(cost_table.CostError):
        cost_table.table(tmp_path)


def test_no_runs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(cost_table.CostError):
        cost_table.table(tmp_path)
