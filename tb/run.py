#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/chopseq.sv", "tb/frontend_model.sv", "tb/adc_model.sv", "tb/chopseq_tb.sv"]
TOP = "chopseq_tb"

COMPILE_SECONDS = 120
RUN_SECONDS = 300

CASES = [
    "reset_values",
    "input_zero",
    "input_plus_small",
    "input_minus_small",
    "input_plus_mid",
    "input_plus_large",
    "input_minus_large",
    "full_scale_plus_255",
    "full_scale_minus_255",
    "full_scale_plus_5",
    "full_scale_minus_5",
    "refuse_pairs_0",
    "refuse_pairs_256",
    "refuse_pairs_511",
    "refuse_period_3",
    "refuse_period_0",
    "refuse_wait_0",
    "refuse_wake_0",
    "refuse_wait_19",
    "refuse_wake_19",
    "accept_wait_20",
    "adc_timeout",
    "start_ignored",
    "reset_midway_after",
    "reset_midway",
    "sums_match_codes",
    "samples_on_phase",
    "pair_order",
    "wait_lengths",
    "pd_high_at_end",
    "flags_held",
    "no_unknown",
]

CASE_LINE = re.compile(r"case (\w+) (pass|fail: .+)$")
COUNT_LINE = re.compile(r"(cases|failures) = (\d+)$")
FAILED_LINE = re.compile(r"failed:((?: \w+)+)$")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)$")


def finish(results, problems):
    """Print the case lines and the counts, every problem counted as one more failure."""
    for name in CASES:
        if name not in results:
            problems.append(f"case {name} missing")
    for problem in problems:
        print(f"bench problem: {problem}", file=sys.stderr)
    failures = sum(1 for verdict in results.values() if verdict != "pass") + len(problems)
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")
    return 1 if problems else 0


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{TOP}.vvp"
    image.unlink(missing_ok=True)

    # compile
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(image)]
    command += [str(ROOT / source) for source in SOURCES]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as failure:
        return finish({}, [f"iverilog did not run: {failure}"])
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        return finish({}, [f"iverilog exited with {compiled.returncode}"])

    # simulate
    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True,
                                   text=True, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or b""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        results, problems = read_output(output)
        problems.append(f"vvp still running after {RUN_SECONDS} s")
        return finish(results, problems)
    except OSError as failure:
        return finish({}, [f"vvp did not run: {failure}"])
    (work / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    sys.stderr.write(simulated.stderr)

    results, problems = read_output(simulated.stdout)
    if simulated.returncode != 0:
        problems.append(f"vvp exited with {simulated.returncode}")
    return finish(results, problems)


def read_output(output):
    """Collect the verdict of each case and check the bench's own counts against its lines."""
    results = {}
    problems = []
    counts = {}
    failed = None
    finished = False

    for line in output.splitlines():
        line = line.strip()
        if not line:
            continue
        case = CASE_LINE.match(line)
        count = COUNT_LINE.match(line)
        listed = FAILED_LINE.match(line)
        if case:
            name, verdict = case.groups()
            print(line)
            if name not in CASES:
                problems.append(f"unknown case {name}")
            elif name in results:
                problems.append(f"case {name} reported twice")
            else:
                results[name] = verdict
        elif count:
            counts[count.group(1)] = int(count.group(2))
        elif listed:
            failed = listed.group(1).split()
        elif FINISH_LINE.match(line):
            finished = True
        else:
            problems.append(f"unparsed line: {line}")

    if not finished:
        problems.append("the bench did not reach $finish")
    failing = [name for name in CASES if results.get(name, "pass") != "pass"]
    if counts.get("cases") != len(results):
        problems.append(f"the bench counted {counts.get('cases')} cases for {len(results)} lines")
    if counts.get("failures") != len(failing):
        problems.append(f"the bench counted {counts.get('failures')} failures "
                        f"for {len(failing)} lines")
    if sorted(failed or []) != sorted(failing):
        problems.append("the bench's list of failed cases differs from its lines")
    return results, problems


if __name__ == "__main__":
    sys.exit(main())
