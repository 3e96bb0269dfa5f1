import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
TOP = "pipwake_logic"


def run(command, cwd):
    # a missing tool must fail the check, never skip it
    assert shutil.which(command[0]), f"{command[0]} is not on PATH"
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def simulate(bench, top, tmp_path, rtl=RTL):
    image = tmp_path / f"{top}.vvp"
    code, text = run(["iverilog", "-g2012", "-o", str(image), "-s", top, *rtl, str(CASES / bench)], tmp_path)
    assert code == 0, text
    code, text = run(["vvp", "-n", str(image)], tmp_path)
    assert code == 0, text
    return text


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)$", text, re.M)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return int(found[0])


def test_rtl_is_there():
    names = {Path(p).stem for p in RTL}
    assert {TOP, "sequencer", "band_search", "handover", "lock_detect", "ref_watchdog", "registers"} <= names


def test_lint_is_clean(tmp_path):
    code, text = run(["verilator", "--lint-only", "-Wall", f"-I{ROOT / 'rtl'}", "--top-module", TOP, *RTL], tmp_path)
    assert code == 0, text
    assert "%Warning" not in text and "%Error" not in text, text


def test_synthesis_has_no_latch(tmp_path):
    script = (f"read_slang {' '.join(RTL)} --top {TOP}; synth -top {TOP}; check -assert; "
              "select -assert-none t:$dlatch t:$adlatch t:$_DLATCH_* t:$_DLATCHSR_*; stat")
    code, text = run(["yosys", "-p", script], tmp_path)
    assert code == 0, text[-3000:]
    assert re.search(r"^\s+\d+ cells$", text, re.M), "no cell count in the synthesis log"


def test_every_output_known_after_reset(tmp_path):
    text = simulate("logic_reset_tb.sv", "logic_reset_tb", tmp_path)
    assert len(re.findall(r"^seed \d+: unknown output bits \d+, STATUS [01]{8}$", text, re.M)) == 8, text
    assert figure(text, "reset_unknowns") == 0, text


def test_status_reads_zero_after_reset(tmp_path):
    text = simulate("logic_reset_tb.sv", "logic_reset_tb", tmp_path)
    assert figure(text, "reset_status_errors") == 0, text


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return simulate("logic_tb.sv", "logic_tb", tmp_path_factory.mktemp("logic"))


def test_unit_bench_counts_its_cases(bench):
    lines = re.findall(r"^case (\S+)\s+(pass|FAIL)\b", bench, re.M)
    assert figure(bench, "logic.cases") == len(lines) >= 6, bench
    assert figure(bench, "logic.failures") == sum(result == "FAIL" for _, result in lines), bench


@pytest.mark.parametrize("case", ["cold_7g50", "cold_7g75", "step_0p95", "first_midpoint", "beyond_midpoint_62",
                                  "beyond_midpoint_66", "outside_bank", "helper_timeout", "win_hold_100",
                                  "handover_timeout", "flag_in_lock", "rate_change", "loss_of_ref", "standby_wake"])
def test_unit_bench_case(bench, case):
    line = re.search(rf"^case {case}\s+(pass|FAIL)\b.*$", bench, re.M)
    assert line, f"case {case} not printed"
    assert line.group(1) == "pass", line.group(0)


# PLANTED FAULTS
# Each patch is applied to a copy of rtl/, and the unit testbench must then fail.

@pytest.mark.parametrize("patch", ["out_en_tied_low", "presc_en_tied_low"])
def test_unit_bench_catches(patch, tmp_path):
    source = FAULTS / f"{patch}.patch"
    assert source.read_text().startswith("Deliberate test bug"), source
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    code, text = run(["patch", "-p1", "--forward", "-i", str(source)], tmp_path)
    assert code == 0, text
    rtl = sorted(str(p) for p in (tmp_path / "rtl").glob("*.sv"))
    bench = simulate("logic_tb.sv", "logic_tb", tmp_path, rtl)
    failed = re.findall(r"^case (\S+)\s+FAIL\b", bench, re.M)
    print(f"{patch}: {len(failed)} cases failed: {' '.join(failed)}")
    assert figure(bench, "logic.failures") == len(failed) > 0, bench
