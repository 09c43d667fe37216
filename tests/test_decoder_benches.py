# ============================================================================
# test_decoder_benches.py   Decoder bench and reset test read-back
# ============================================================================
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("decoder_bench")
reset = load("decoder_reset")


def bench_text(failures=0, restarts=0, recovered=0, cover=1, extra=""):
    lines = [f"checks = 100", f"failures = {failures}", f"restarts = {restarts}", f"recovered = {recovered}",
             "overrange_restarts = 0"]
    lines += [f"cover {key} = {cover}" for key in bench.COVER_BINS]
    return "\n".join(lines) + "\n" + extra + "end\n"


# ----------------------------------------------------------------------------
# decoder_bench
# ----------------------------------------------------------------------------
def test_bench_output_is_read():
    figures, cover, failed = bench.parse("x", "FAIL sample 3: DOUT 7\n" + bench_text(failures=1))
    assert figures["checks"] == 100 and figures["failures"] == 1
    assert cover["phase_wrap"] == 1
    assert failed == ["FAIL sample 3: DOUT 7"]


@pytest.mark.parametrize("text", [
    bench_text().replace("end\n", ""),
    bench_text().replace("failures = 0\n", ""),
    bench_text().replace("cover phase_wrap = 1\n", ""),
    bench_text().replace("checks = 100", "checks = l00"),
    ""])
def test_garbled_bench_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse("x", text)


def test_judge_counts_uncovered_bins_and_unrecovered_stalls():
    flight = bench.parse("f", bench_text())
    bare = bench.parse("g", bench_text(cover=0))
    stall = bench.parse("s", bench_text(restarts=1, recovered=0))
    good_stall = bench.parse("t", bench_text(restarts=1, recovered=1))
    checks, failures, missed, _, cover, _ = bench.judge([("f", "flight", flight), ("t", "stall", good_stall)])
    assert failures == 0 and missed == 0 and cover["flight_g7_fall"] == 1
    _, failures, _, _, _, notes = bench.judge([("g", "flight", bare)])
    assert failures == len(bench.COVER_BINS) + 0
    _, failures, _, _, _, _ = bench.judge([("f", "flight", flight), ("s", "stall", stall)])
    assert failures == 1


def test_restart_in_a_running_ring_fails():
    running = bench.parse("r", bench_text(restarts=2, recovered=2))
    _, failures, _, _, _, _ = bench.judge([("r", "range", running), ("f", "flight", bench.parse("f", bench_text()))])
    assert failures == 1


def test_phi_stall_miss_is_its_own_figure():
    blind = bench.parse("p", bench_text(extra="phi_stall_seen = 1\nphi_stall_restarts = 0\n"))
    seen = bench.parse("q", bench_text(extra="phi_stall_seen = 1\nphi_stall_restarts = 1\n"))
    flight = ("f", "flight", bench.parse("f", bench_text()))
    _, failures, missed, _, _, _ = bench.judge([flight, ("p", "phi_stall", blind), ("q", "phi_stall", seen)])
    assert (failures, missed) == (0, 1)
    never = bench.parse("n", bench_text(extra="phi_stall_seen = 0\nphi_stall_restarts = 0\n"))
    with pytest.raises(bench.BenchError):
        bench.judge([flight, ("n", "phi_stall", never)])


def test_one_case_runs_clean_and_the_inverted_parity_does_not(tmp_path):
    bench.build()
    name, group, corner, stimulus, _, plusargs, extra = next(c for c in bench.cases() if c[1] == "flight")
    figures, cover, failed = bench.run_case(tmp_path, name, corner, stimulus, 400, plusargs, extra)
    assert figures["failures"] == 0 and figures["checks"] == 800
    assert cover["flight_g0"] > 0 and not failed

    copy = tmp_path / "copy"
    for part in ("model", "rtl", "benches/decoder_bench.sv", "Makefile", "tests/faults/decoder_parity_inverted.patch"):
        source = ROOT / part
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            shutil.copy(source, copy / part)
    subprocess.run(["patch", "-p1", "-i", "tests/faults/decoder_parity_inverted.patch"], cwd=copy, check=True,
                   capture_output=True)
    subprocess.run(["make", "decoder-bench"], cwd=copy, check=True, capture_output=True)
    figures, _, _ = bench.run_case(tmp_path / "fault", name, corner, stimulus, 400, plusargs, extra,
                                   binary=copy / "build" / "decoder_bench" / "decoder_bench")
    assert figures["failures"] > 50


# ----------------------------------------------------------------------------
# decoder_reset
# ----------------------------------------------------------------------------
def reset_text(points=reset.CHECK_POINTS, unknown=0):
    return f"check_points = {points}\nunknown_outputs = {unknown}\nend\n"


def test_reset_output_is_read():
    text = "unknown: 1 bits at 0.601 us, x (dout 0, restart x)\n" + reset_text(unknown=1)
    assert reset.parse(text)["unknown_outputs"] == 1


@pytest.mark.parametrize("text", [reset_text().replace("end\n", ""), reset_text(points=63),
                                  reset_text().replace("unknown_outputs = 0\n", ""), "garbage\n" + reset_text()])
def test_garbled_reset_output_fails(text):
    with pytest.raises(RuntimeError):
        reset.parse(text)


def test_reset_test_fails_without_icarus_or_on_a_bad_compile(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reset.shutil, "which", lambda tool: None)
    with pytest.raises(RuntimeError, match="not installed"):
        reset.main()
    monkeypatch.undo()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (; endmodule\n")
    monkeypatch.setattr(reset, "SOURCES", reset.SOURCES + [broken])
    with pytest.raises(RuntimeError, match="iverilog failed"):
        reset.main()


def test_reset_test_runs_clean(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    reset.main()
    assert "unknown_outputs = 0" in capsys.readouterr().out


def test_reset_test_counts_an_output_left_out_of_reset(tmp_path, monkeypatch, capsys):
    source = (ROOT / "rtl" / "filca_decoder.sv").read_text()
    reset_branch = "      restart     <= 1'b0;\n    end else if (restart) begin"
    assert reset_branch in source
    faulty = tmp_path / "filca_decoder.sv"
    faulty.write_text(source.replace(reset_branch, "    end else if (restart) begin"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(reset, "SOURCES", [reset.SOURCES[0], faulty])
    reset.main()
    unknown = int(capsys.readouterr().out.split("unknown_outputs = ")[1].split()[0])
    assert unknown > 10
