# Trim range from a run of mismatch samples

import re
import statistics
from collections import Counter
from pathlib import Path

from .cli import ArgumentParser, MeasurementError, progress, run
from .trim import NOMINAL_IC1

SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
NEEDED = ("code", "search_code", "ic1_ua", "ic1_err_pct", "ic1_pretrim_err_pct")

# Limit of the specification, and the goal that leaves room for the tester
LIMIT_PCT = 5.0
GOAL_PCT = 2.0


def read_sample(path):
    """Figures that etavolt.trim printed for one sample, or the reason there are none."""
    log = path / "command.log"
    if not log.is_file():
        return None, "no command.log"
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return None, f"unreadable figure '{line.strip()}'"
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        return None, f"no {', '.join(missing)} (the run failed)"
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 15:
        return None, f"code {code} outside the word"
    return figures, None


def find_samples(folder):
    base = Path(folder) / "spec" / "trim"
    if not base.is_dir():
        raise MeasurementError(f"{base}: no such folder (was the trim bench run with --out {folder}?)")
    samples = {}
    for path in base.iterdir():
        match = SAMPLE_FOLDER.search(path.name)
        if path.is_dir() and match:
            samples[int(match.group(1))] = path
    if not samples:
        raise MeasurementError(f"{base}: no sample folders")
    return samples


def summarize(samples, expected):
    """Spread, codes, worst error and failures of a set of samples by number."""
    results = {}
    failures = []
    for number in range(1, expected + 1):
        if number not in samples:
            failures.append((number, "no run folder"))
            continue
        figures, reason = read_sample(samples[number])
        if reason:
            failures.append((number, reason))
        else:
            results[number] = figures
    extra = sorted(set(samples) - set(range(1, expected + 1)))
    for number in extra:
        failures.append((number, f"sample beyond the {expected} expected"))
    if not results:
        raise MeasurementError("no sample gave its figures")

    # signed error after trim from the final IC1
    errors = {n: 100 * (f["ic1_ua"] * 1e-6 / NOMINAL_IC1 - 1) for n, f in results.items()}
    pretrim = {n: f["ic1_pretrim_err_pct"] for n, f in results.items()}
    worst = max(errors, key=lambda n: abs(errors[n]))
    ends = [n for n, f in results.items() if f["code"] in (0, 15)]
    return {
        "count": len(results),
        "pretrim_mean": statistics.fmean(pretrim.values()),
        "pretrim_sigma": statistics.stdev(pretrim.values()) if len(pretrim) > 1 else 0.0,
        "pretrim_min": min(pretrim.values()),
        "pretrim_max": max(pretrim.values()),
        "pretrim_low_sample": min(pretrim, key=pretrim.get),
        "pretrim_high_sample": max(pretrim, key=pretrim.get),
        "codes": Counter(int(f["code"]) for f in results.values()),
        "error_min": min(errors.values()),
        "error_max": max(errors.values()),
        "worst": worst,
        "worst_error": errors[worst],
        "over_goal": sorted(n for n in errors if abs(errors[n]) > GOAL_PCT),
        "over_limit": sorted(n for n in errors if abs(errors[n]) > LIMIT_PCT),
        "end_codes": sorted(ends),
        "end_over_limit": sorted(n for n in ends if abs(errors[n]) > LIMIT_PCT),
        "search_differs": sorted(n for n, f in results.items() if f["code"] != f["search_code"]),
        "failures": failures,
    }


def report(name, summary):
    lines = [
        f"{name}: {summary['count']} samples",
        f"  IC1 before trim: {summary['pretrim_min']:+.2f}% (sample {summary['pretrim_low_sample']}) "
        f"to {summary['pretrim_max']:+.2f}% (sample {summary['pretrim_high_sample']}), "
        f"mean {summary['pretrim_mean']:+.2f}%, sigma {summary['pretrim_sigma']:.2f}%",
        f"  IC1 after trim: {summary['error_min']:+.2f}% to {summary['error_max']:+.2f}%, "
        f"worst {summary['worst_error']:+.2f}% (sample {summary['worst']})",
        f"  beyond {GOAL_PCT:g}%: {len(summary['over_goal'])} samples {summary['over_goal'] or ''}".rstrip(),
        f"  beyond {LIMIT_PCT:g}%: {len(summary['over_limit'])} samples {summary['over_limit'] or ''}".rstrip(),
        f"  at 0000 or 1111: {len(summary['end_codes'])} samples, "
        f"{len(summary['end_over_limit'])} of them beyond {LIMIT_PCT:g}%",
        f"  controller's code other than the search's: {len(summary['search_differs'])} samples "
        f"{summary['search_differs'] or ''}".rstrip(),
        "  code  samples",
    ]
    for code in range(16):
        count = summary["codes"].get(code, 0)
        lines.append(f"  {code:04b}  {count:4d} {'#' * count}".rstrip())
    for number, reason in summary["failures"]:
        lines.append(f"  FAILED sample {number}: {reason}")
    return "\n".join(lines)


def main(argv=None):
    parser = ArgumentParser(prog="python -m etavolt.trim_range",
                            description="Summarize a trim run of mismatch samples (signoff sim --out FOLDER).")
    parser.add_argument("folder", nargs="+", help="the --out folder of each run")
    parser.add_argument("--samples", type=int, required=True, help="samples each run should hold")
    options = parser.parse_args(argv)
    if options.samples < 1:
        parser.error("--samples must be at least 1")

    # summarize each run, then fail on any sample that failed or missed
    bad = []
    for folder in options.folder:
        progress(f"reading {folder}")
        summary = summarize(find_samples(folder), options.samples)
        print(report(Path(folder).name, summary))
        if summary["failures"]:
            bad.append(f"{folder}: {len(summary['failures'])} samples failed")
        if summary["over_limit"]:
            bad.append(f"{folder}: {len(summary['over_limit'])} samples beyond {LIMIT_PCT:g}% after trim")
        if summary["search_differs"]:
            bad.append(f"{folder}: the controller's code differs from the search's in "
                       f"{len(summary['search_differs'])} samples")
    if bad:
        raise MeasurementError("; ".join(bad))


if __name__ == "__main__":
    run(main)
