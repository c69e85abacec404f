import importlib.util
import os
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


# RESET TEST OUTPUT

def test_reset_clean():
    assert logic.parse_reset_log(read("logic_reset_clean.txt")) == (0, 8150)


def test_reset_unknown_counted():
    assert logic.parse_reset_log(read("logic_reset_unknown.txt")) == (3, 8150)


@pytest.mark.parametrize("name", ["logic_reset_garbled.txt", "logic_reset_cut.txt", "logic_reset_no_read.txt",
                                  "logic_reset_no_ref_b.txt"])
def test_reset_bad_output_raises(name):
    with pytest.raises(ValueError):
        logic.parse_reset_log(read(name))


def test_reset_empty_raises():
    with pytest.raises(ValueError):
        logic.parse_reset_log("")


def test_reset_twice_raises():
    text = read("logic_reset_clean.txt")
    with pytest.raises(ValueError):
        logic.parse_reset_log(text + "reset_unknown_outputs = 0\n")


def test_reset_more_than_outputs_raises():
    text = read("logic_reset_clean.txt").replace("reset_unknown_outputs = 0", "reset_unknown_outputs = 13")
    with pytest.raises(ValueError):
        logic.parse_reset_log(text)


def test_reset_no_samples_raises():
    text = read("logic_reset_clean.txt").replace("reset_samples = 8150", "reset_samples = 0")
    with pytest.raises(ValueError):
        logic.parse_reset_log(text)


# COCOTB RESULTS

EXPECTED = ["boundary_01_kept", "boundary_01_rejected", "end_code_0", "end_code_15"]


def test_results_failures_errors_and_missing():
    failed, passed = logic.parse_results(read("logic_results.xml"), EXPECTED)
    assert sorted(failed) == ["boundary_01_rejected", "end_code_0", "end_code_15"]
    assert passed == ["boundary_01_kept"]


def test_results_all_pass():
    text = read("logic_results.xml").replace('<failure message="code 1 counted 127" />', "")
    text = text.replace('<error message="simulation ended" />', "")
    failed, passed = logic.parse_results(text, EXPECTED[:3])
    assert failed == [] and len(passed) == 3


def test_results_cut_raises():
    with pytest.raises(ElementTree.ParseError):
        logic.parse_results(read("logic_results_cut.xml"), EXPECTED)


def test_results_unknown_case_raises():
    with pytest.raises(ValueError):
        logic.parse_results(read("logic_results.xml"), EXPECTED[1:])


def test_results_duplicate_raises():
    text = read("logic_results.xml").replace('name="end_code_0"', 'name="boundary_01_kept"')
    with pytest.raises(ValueError):
        logic.parse_results(text, EXPECTED)


# LINT OUTPUT

LINT_DIRTY = ("%Warning-UNUSEDSIGNAL: rtl/a.sv:42:16: Bits of signal are not used\n"
              "   42 |   logic [7:0] x;\n"
              "%Warning-WIDTH: rtl/b.sv:7:3: Operator ASSIGN expects 4 bits\n"
              "%Error: Exiting due to 2 warning(s)\n")
LINT_CLEAN = "- V e r i l a t i o n   R e p o r t: Verilator 5.046\n"


def test_lint_counts_messages():
    assert logic.parse_lint(1, LINT_DIRTY) == 2


def test_lint_clean():
    assert logic.parse_lint(0, LINT_CLEAN) == 0


def test_lint_failure_without_messages_raises():
    with pytest.raises(ValueError):
        logic.parse_lint(1, "Segmentation fault\n")


def test_lint_messages_with_success_raises():
    with pytest.raises(ValueError):
        logic.parse_lint(0, LINT_DIRTY)


SLANG_DIRTY = ("rtl/a.sv:28:35: warning: comparison of differently signed types [-Wsign-compare]\n"
               "  assign read = run && (timer == 2);\n"
               "rtl/b.sv:64:20: warning: implicit conversion changes signedness [-Wsign-conversion]\n"
               "rtl/c.sv:3:1: error: unknown module 'x'\n"
               "Build failed: 1 error, 2 warnings\n")
SLANG_CLEAN = "Top level design units:\n    olas_ctrl\n\nBuild succeeded: 0 errors, 0 warnings\n"


def test_slang_counts_warnings_and_errors():
    assert logic.parse_slang(1, SLANG_DIRTY) == 3


def test_slang_clean():
    assert logic.parse_slang(0, SLANG_CLEAN) == 0


def test_slang_summary_disagreeing_raises():
    with pytest.raises(ValueError):
        logic.parse_slang(1, SLANG_DIRTY.replace("2 warnings", "1 warning"))


@pytest.mark.parametrize("text", ["", "Segmentation fault\n", SLANG_CLEAN + SLANG_CLEAN])
def test_slang_without_one_summary_raises(text):
    with pytest.raises(ValueError):
        logic.parse_slang(1, text)


# RESET-TO-LOCKED FIGURES

def test_figures_worst_of_each_frequency():
    # unequal values, the worst at a different corner for each frequency
    assert logic.parse_figures(read("logic_figures.jsonl")) == pytest.approx({"3840": 31.25, "4000": 29.75})


def test_figures_worst_either_order():
    lines = read("logic_figures.jsonl").splitlines()
    assert logic.parse_figures("\n".join(reversed(lines))) == pytest.approx({"3840": 31.25, "4000": 29.75})


def test_figures_missing_case_raises():
    text = "\n".join(line for line in read("logic_figures.jsonl").splitlines() if "lock_4000_ss" not in line)
    with pytest.raises(ValueError):
        logic.parse_figures(text)


@pytest.mark.parametrize("bad", ['"x"', "-1", "0", "NaN"])
def test_figures_bad_value_raises(bad):
    text = read("logic_figures.jsonl").replace("3.125e-05", bad)
    with pytest.raises(ValueError):
        logic.parse_figures(text)


def test_figures_twice_raises():
    text = read("logic_figures.jsonl")
    with pytest.raises(ValueError):
        logic.parse_figures(text + text)


def test_figures_garbled_raises():
    with pytest.raises(ValueError):
        logic.parse_figures(read("logic_figures.jsonl")[:-20])
