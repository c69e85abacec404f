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
    assert logic.parse_reset_log(read("logic_reset_clean.txt")) == (0, 3301)


def test_reset_unknown_counted():
    assert logic.parse_reset_log(read("logic_reset_unknown.txt")) == (3, 3301)


@pytest.mark.parametrize("name", ["logic_reset_garbled.txt", "logic_reset_cut.txt"])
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
    with pytest.raises(ValueError):
        logic.parse_reset_log("reset_samples = 10\nreset_unknown_outputs = 15\n")


def test_reset_no_samples_raises():
    with pytest.raises(ValueError):
        logic.parse_reset_log("reset_samples = 0\nreset_unknown_outputs = 0\n")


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
    assert logic.parse_lint(1, LINT_DIRTY) == 3


def test_lint_clean():
    assert logic.parse_lint(0, LINT_CLEAN) == 0


def test_lint_failure_without_messages_raises():
    with pytest.raises(ValueError):
        logic.parse_lint(1, "Segmentation fault\n")


def test_lint_messages_with_success_raises():
    with pytest.raises(ValueError):
        logic.parse_lint(0, LINT_DIRTY)
