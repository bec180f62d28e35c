import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq"

spec = importlib.util.spec_from_file_location("seq_run", ROOT / "rtl" / "tb" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

RESET, BENCH = run.BENCHES


def parse(name, bench=BENCH):
    return run.parse((CASES / name).read_text(), bench)


def test_failures_and_their_names():
    value, misses = parse("bench_two_misses.log")
    assert value == 2
    assert misses[0].startswith("FAIL patterns.window0.count")
    assert misses[1].startswith("FAIL late_y.window3.valid")


def test_clean_bench():
    assert parse("bench_clean.log") == (0, [])


def test_unknown_outputs_of_the_reset_test():
    assert parse("reset_seven.log", RESET) == (7, [])


def test_the_reset_figure_is_not_taken_from_the_bench():
    with pytest.raises(run.BenchError):
        parse("bench_clean.log", RESET)


@pytest.mark.parametrize("name", ["bench_unfinished.log", "bench_no_end.log", "bench_garbled.log",
                                  "bench_miscounted.log", "bench_twice.log"])
def test_unfinished_or_garbled_bench_fails(name):
    with pytest.raises(run.BenchError):
        parse(name)


def test_empty_log_fails():
    with pytest.raises(run.BenchError):
        run.parse("", BENCH)


def test_missing_source_fails(tmp_path):
    bench = run.Bench("missing", "tisra_seq_tb", ["rtl/tb/no_such_bench.sv"], "failures", "end", True)
    with pytest.raises(run.BenchError, match="missing"):
        run.run_bench(bench, tmp_path)
