# ------------------------------------------------------------------------------
# test_seq.py    sequencer bench and reset test counts
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from measure import seq

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


def text(name):
    return (CASES / name).read_text()


def runner():
    spec = importlib.util.spec_from_file_location("seq_runner", ROOT / "benches" / "seq.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Known counts
# ------------------------------------------------------------------------------

def test_bench_three_failures():
    checks, failed, reads, lines = seq.bench_counts(text("seq_bench_three.log"))
    assert (checks, failed, reads) == (5120, 3, 17)
    assert lines[0].startswith("FAIL 1037.000 ns: SAE")


def test_bench_one_failure_is_not_zero_or_two():
    assert seq.bench_counts(text("seq_bench_one.log"))[1] == 1


def test_bench_clean():
    checks, failed, reads, lines = seq.bench_counts(text("seq_bench_clean.log"))
    assert (checks, failed, reads, lines) == (68218, 0, 212, [])


def test_reset_unknowns_and_failures_not_swapped():
    samples, unknown, failed, lines = seq.reset_counts(text("seq_reset_two.log"))
    assert (samples, unknown, failed) == (5045, 2, 1)
    assert len(lines) == 3


def test_reset_clean():
    assert seq.reset_counts(text("seq_reset_clean.log"))[:3] == (5040, 0, 0)


def test_main_adds_bench_and_reset_failures(capsys):
    assert seq.main(["--bench", str(CASES / "seq_bench_three.log"),
                     "--reset", str(CASES / "seq_reset_two.log")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "failures = 4" in out
    assert "reset_unknowns = 2" in out


def test_main_clean(capsys):
    assert seq.main(["--bench", str(CASES / "seq_bench_clean.log"),
                     "--reset", str(CASES / "seq_reset_clean.log")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-2:] == ["failures = 0", "reset_unknowns = 0"]


# ------------------------------------------------------------------------------
# Logs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, match", [
    ("seq_bench_garbled.log", "can't read"),
    ("seq_bench_unclosed.log", "no closing line"),
    ("seq_bench_miscount.log", "1 failed checks counted, 2 printed"),
    ("seq_bench_fatal.log", "FATAL"),
    ("seq_reset_clean.log", "no closing line"),
])
def test_bench_log_fails(name, match):
    with pytest.raises(ValueError, match=match):
        seq.bench_counts(text(name))


@pytest.mark.parametrize("name, match", [
    ("seq_reset_garbled.log", "can't read"),
    ("seq_reset_unclosed.log", "no closing line"),
    ("seq_bench_three.log", "no closing line"),
])
def test_reset_log_fails(name, match):
    with pytest.raises(ValueError, match=match):
        seq.reset_counts(text(name))


def test_output_after_the_closing_line():
    log = text("seq_bench_one.log") + "FAIL 9000.000 ns: A_Q 1, captured 2\n"
    with pytest.raises(ValueError, match="follows the closing line"):
        seq.bench_counts(log)


def test_two_closing_lines():
    with pytest.raises(ValueError, match="2 closing lines"):
        seq.reset_counts(text("seq_reset_clean.log") * 2)


def test_no_read_checked():
    log = "seq_tb done: 900 checks, 0 failed, 6 captures, 0 reads checked, 4 reads not checked, 0 resets\n"
    with pytest.raises(ValueError, match="judged no access"):
        seq.bench_counts(log)


@pytest.mark.parametrize("bench, reset", [
    ("seq_bench_unclosed.log", "seq_reset_clean.log"),
    ("seq_bench_clean.log", "seq_reset_garbled.log"),
    ("seq_bench_clean.log", "seq_reset_missing.log"),
])
def test_main_prints_no_figure_from_a_bad_log(bench, reset, capsys):
    assert seq.main(["--bench", str(CASES / bench), "--reset", str(CASES / reset)]) == 1
    assert "=" not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def test_runner_needs_a_work_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert runner().main([]) == 2
    assert "=" not in capsys.readouterr().out


def test_runner_fails_on_a_missing_source(tmp_path, capsys):
    module = runner()
    module.BENCHES = {"seq_tb": ["benches/seq_tb.sv", "rtl/no_such_file.sv"]}
    assert module.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no_such_file" in captured.err and "=" not in captured.out
