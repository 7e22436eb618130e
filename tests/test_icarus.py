import os
from pathlib import Path

import pytest

from rubtsense import icarus
from rubtsense.benches import logic, reset

CASES = Path(__file__).parent / "cases"


def printed(name):
    return (CASES / name).read_text()


def bench_output(monkeypatch, tmp_path, capsys, bench, case):
    """Runs a bench's main() on the stored output of a testbench run."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(icarus, "simulate", lambda *args, **kwargs: printed(case))
    monkeypatch.setattr(reset, "builds", lambda: {"rtl": ([], ()), "netlist": ([], ())})
    status = bench.main()
    return status, capsys.readouterr()


# COUNTS
def test_counts_read_each_name():
    assert icarus.counts(printed("logic_failed.txt"), ["checks", "failures"]) == {"checks": 955, "failures": 2}
    assert icarus.counts(printed("logic_passed.txt"), ["failures", "checks"]) == {"failures": 0, "checks": 955}


@pytest.mark.parametrize("case", ["logic_garbled.txt", "logic_truncated.txt", "logic_twice.txt"])
def test_counts_refuse_a_garbled_missing_or_repeated_line(case):
    with pytest.raises(icarus.BenchError):
        icarus.counts(printed(case), ["checks", "failures"])


def test_counts_do_not_read_a_longer_name():
    assert icarus.counts(printed("reset_unknown.txt"), ["unknown_outputs"]) == {"unknown_outputs": 2}
    with pytest.raises(icarus.BenchError):
        icarus.counts("unknown_outputs_rtl = 0\n", ["unknown_outputs"])


# LOGIC BENCH
def test_logic_bench_prints_the_counts(monkeypatch, tmp_path, capsys):
    status, out = bench_output(monkeypatch, tmp_path, capsys, logic, "logic_failed.txt")
    assert status == 0
    assert out.out.splitlines() == ["checks = 955", "failures = 2", "misses = 1"]
    assert "code 109 against 6996.257" in out.err
    assert "MISS COMP stall and restart n1024" in out.err


@pytest.mark.parametrize("case", ["logic_garbled.txt", "logic_truncated.txt", "logic_twice.txt", "logic_no_checks.txt"])
def test_logic_bench_fails_without_a_readable_count(monkeypatch, tmp_path, capsys, case):
    status, out = bench_output(monkeypatch, tmp_path, capsys, logic, case)
    assert status != 0
    assert "failures =" not in out.out


# RESET TEST
@pytest.mark.parametrize("case, each", [("reset_passed.txt", 0), ("reset_unknown.txt", 2)])
def test_reset_adds_both_builds(monkeypatch, tmp_path, capsys, case, each):
    status, out = bench_output(monkeypatch, tmp_path, capsys, reset, case)
    assert status == 0
    assert out.out.splitlines() == [f"unknown_outputs = {2 * each}", f"rtl_unknown_outputs = {each}",
                                    f"netlist_unknown_outputs = {each}"]


@pytest.mark.parametrize("case", ["reset_not_converted.txt", "reset_garbled.txt", "logic_passed.txt"])
def test_reset_fails_on_a_dead_build_or_an_unreadable_count(monkeypatch, tmp_path, capsys, case):
    status, out = bench_output(monkeypatch, tmp_path, capsys, reset, case)
    assert status != 0
    assert out.out == ""


def test_reset_needs_the_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(icarus.BenchError):
        reset.builds()


def test_reset_refuses_a_netlist_older_than_the_rtl(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(icarus, "ROOT", tmp_path)
    rtl, netlist = tmp_path / reset.RTL, tmp_path / reset.NETLIST
    for path in (rtl, netlist):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("module rubtsense_ctrl; endmodule\n")
    os.utime(rtl, (2000, 2000))
    os.utime(netlist, (1000, 1000))
    with pytest.raises(icarus.BenchError):
        reset.builds()
    os.utime(netlist, (3000, 3000))
    assert list(reset.builds()) == ["rtl", "netlist"]


# ICARUS RUNS
def test_simulate_returns_what_the_testbench_printed(tmp_path):
    text = icarus.simulate(tmp_path, "counts", [CASES / "counts.sv"])
    assert icarus.counts(text, ["checks", "failures"]) == {"checks": 3, "failures": 1}


@pytest.mark.parametrize("source", ["fatal.sv", "unparsable.sv", "missing.sv"])
def test_simulate_fails_on_a_bad_run(tmp_path, source):
    with pytest.raises(icarus.BenchError):
        icarus.simulate(tmp_path, "bad", [CASES / source])
