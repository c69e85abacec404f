import json
import math
import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TB = os.path.join(ROOT, "tb")
RTL = ["olas_pkg.sv", "olas_sync.sv", "olas_reset_sync.sv", "olas_ref_gate.sv", "olas_ref_enable.sv",
       "olas_clocks.sv", "olas_spi.sv", "olas_fb_monitor.sv", "olas_search.sv", "olas_lock_detect.sv",
       "olas_sequencer.sv", "olas_ctrl.sv"]
RESET_OUTPUTS = 12             # output ports of olas_ctrl
SEED = 7
LOCK_CASES = {"3840": ("lock_3840_tt", "lock_3840_ss", "lock_3840_ff"),
              "4000": ("lock_4000_tt", "lock_4000_ss", "lock_4000_ff")}


# PARSERS

def parse_reset_log(text):
    """(unknown outputs, samples) from the reset test's output; a missing or
    garbled line raises, and so does a run that sampled no SPI read or no
    time on ref_b."""
    found = {}
    for name in ("reset_samples", "reset_read_samples", "reset_ref_b_samples", "reset_unknown_outputs"):
        lines = re.findall(rf"^{name} = (.*)$", text, re.M)
        if len(lines) != 1:
            raise ValueError(f"reset test printed {len(lines)} '{name}' lines")
        if not re.fullmatch(r"\d+", lines[0].strip()):
            raise ValueError(f"reset test: '{name} = {lines[0]}' is not a count")
        found[name] = int(lines[0])
    for name, what in (("reset_samples", "outputs"), ("reset_read_samples", "outputs during an SPI read"),
                       ("reset_ref_b_samples", "outputs on ref_b")):
        if found[name] == 0:
            raise ValueError(f"reset test sampled no {what}")
    if found["reset_unknown_outputs"] > RESET_OUTPUTS:
        raise ValueError(f"reset test counts {found['reset_unknown_outputs']} of {RESET_OUTPUTS} outputs")
    return found["reset_unknown_outputs"], found["reset_samples"]


def parse_lint(returncode, text):
    """Warnings and errors in Verilator's output, less its closing 'Exiting
    due to' line. Verilator stops non-zero on any of them, so an exit status
    that disagrees with the messages raises."""
    found = len(re.findall(r"^%(Warning|Error)(?!: Exiting due to)", text, re.M))
    if (returncode == 0) != (found == 0):
        raise ValueError(f"verilator exit status {returncode} with {found} messages")
    return found


def parse_slang(returncode, text):
    """Warnings and errors of yosys read_slang; its summary line must agree
    with the messages counted."""
    found = len(re.findall(r"^\S+:\d+:\d+: (warning|error):", text, re.M))
    summary = re.findall(r"^Build (succeeded|failed): (\d+) errors?, (\d+) warnings?", text, re.M)
    if len(summary) != 1:
        raise ValueError(f"read_slang printed {len(summary)} build summaries")
    _, errors, warnings = summary[0]
    if int(errors) + int(warnings) != found:
        raise ValueError(f"read_slang counts {errors} errors and {warnings} warnings, {found} messages printed")
    if returncode != 0 and found == 0:
        raise ValueError(f"yosys exit status {returncode} with no message")
    return found


def parse_figures(text, lock_cases=LOCK_CASES):
    """Worst reset-to-locked time in us at each frequency, from the bench's
    figure lines; a case without exactly one figure raises."""
    times = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        entry = json.loads(line)
        if entry.get("name") != "reset_to_locked_s":
            continue
        value = entry.get("value")
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"case {entry.get('case')}: reset to locked {value!r}")
        if entry.get("case") in times:
            raise ValueError(f"case {entry['case']}: reset to locked given twice")
        times[entry.get("case")] = value
    worst = {}
    for mode, names in lock_cases.items():
        missing = [name for name in names if name not in times]
        if missing:
            raise ValueError(f"no reset-to-locked time from {', '.join(missing)}")
        worst[mode] = max(times[name] for name in names) * 1e6
    return worst


def parse_results(text, expected):
    """Failing and passing case names from cocotb's results (JUnit XML); a
    case that never reported counts as failing, and an unknown one raises."""
    root = ElementTree.fromstring(text)
    seen, failed = set(), []
    for case in root.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise ValueError("a testcase without a name")
        if name not in expected:
            raise ValueError(f"unknown case '{name}' in the results")
        if name in seen:
            raise ValueError(f"case '{name}' reported twice")
        seen.add(name)
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
    missing = [name for name in expected if name not in seen]
    return failed + missing, sorted(seen - set(failed))


# RUNS

def rtl_sources():
    present = sorted(name for name in os.listdir(os.path.join(ROOT, "rtl")) if name.endswith(".sv"))
    if sorted(RTL) != present:
        raise ValueError(f"rtl/ holds {present}, the bench lists {sorted(RTL)}")
    return [os.path.join(ROOT, "rtl", name) for name in RTL]


def run_lint(work):
    sources = rtl_sources()
    verilator = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "olas_ctrl", *sources],
                               capture_output=True, text=True)
    script = "read_slang -Weverything --top olas_ctrl " + " ".join(sources)
    slang = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    with open(os.path.join(work, "lint.log"), "w") as log:
        log.write(verilator.stdout + verilator.stderr + slang.stdout + slang.stderr)
    return (parse_lint(verilator.returncode, verilator.stdout + verilator.stderr)
            + parse_slang(slang.returncode, slang.stdout + slang.stderr))


def run_reset_test(work):
    sources = [os.path.join(ROOT, "rtl", name) for name in RTL] + [os.path.join(TB, "olas_reset_tb.sv")]
    image = os.path.join(work, "reset.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "olas_reset_tb", *sources], check=True)
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True)
    with open(os.path.join(work, "reset.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    return parse_reset_log(run.stdout)


def run_cocotb(work):
    from cocotb_tools.runner import get_runner

    sys.path.insert(0, TB)
    from olas_cases import CASE_NAMES

    # The bench's gate has a unit delay, so a late enable clear leaves a real runt on ref.
    sources = [os.path.join(ROOT, "rtl", name) for name in RTL if name != "olas_ref_gate.sv"]
    sources.append(os.path.join(TB, "olas_ref_gate_delay.sv"))
    build = os.path.join(work, "cocotb")
    results = os.path.join(work, "results.xml")
    figures = os.path.join(work, "figures.jsonl")
    for name in (results, figures):
        if os.path.exists(name):
            os.remove(name)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="olas_ctrl", build_dir=build, timescale=("1ns", "1fs"),
                 always=True, log_file=os.path.join(work, "build.log"))
    runner.test(test_module="test_olas_ctrl", hdl_toplevel="olas_ctrl", build_dir=build, test_dir=work,
                results_xml=results, seed=SEED, log_file=os.path.join(work, "cocotb.log"),
                extra_env={"OLAS_LOGIC_FIGURES": figures})
    with open(results) as f:
        failed, passed = parse_results(f.read(), CASE_NAMES)
    return failed, passed, len(CASE_NAMES), figures


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    status = 0

    try:
        unknown, samples = run_reset_test(work)
        print(f"reset_samples = {samples}")
    except (OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"logic: the reset test did not run: {error}", file=sys.stderr)
        unknown, status = RESET_OUTPUTS, 1
    print(f"reset_unknown_outputs = {unknown}")

    try:
        print(f"lint_warnings = {run_lint(work)}")
    except (OSError, ValueError) as error:
        print(f"logic: the lint did not run: {error}", file=sys.stderr)
        status = 1

    sys.path.insert(0, TB)
    from olas_cases import CASE_NAMES
    figures = None
    try:
        failed, passed, cases, figures = run_cocotb(work)
    except Exception as error:  # a bench that cannot run fails every case
        print(f"logic: the cocotb bench did not run: {error!r}", file=sys.stderr)
        failed, passed, cases, status = list(CASE_NAMES), [], len(CASE_NAMES), 1
    for name in failed:
        print(f"logic: case {name} failed", file=sys.stderr)
    print(f"cases = {cases}")
    print(f"passed = {len(passed)}")
    print(f"failures = {len(failed)}")

    if figures is not None:
        try:
            with open(figures) as f:
                worst = parse_figures(f.read())
            for mode, value in worst.items():
                print(f"reset_to_locked_us_{mode} = {value:.2f}")
        except (OSError, ValueError) as error:
            print(f"logic: no reset-to-locked time: {error}", file=sys.stderr)
            status = 1
    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
