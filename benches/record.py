"""Run benches outside CI through signoff sim and write what they printed, failures
included, to a generated page under doc/.

    python3 benches/record.py crossings --channel CROSSING
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CROSSINGS = {
    "ss_cold_passives_low": "ss, 1.62 V, -40 C, res and cap low",
    "ff_hot_low_supply_passives_high": "ff, 1.62 V, 125 C, res and cap high",
    "ff_hot_low_supply_passives_low": "ff, 1.62 V, 125 C, res and cap low",
    "tt_hot_low_supply": "tt, 1.62 V, 125 C, res and cap typical",
}

CROSSING_BENCHES = [
    ("startup", "iref"),
    ("stability", "opamp"),
    ("mixer", "mixer, on-resistance"),
    ("hold_crossing", "mixer, window and longer tracks"),
    ("dac_step", "cdac_array and cdac_driver"),
    ("comparator", "preamp and strongarm"),
    ("noise", "buffer, sampler and preamplifier"),
]

FIGURES = re.compile(r"^(\w+) ([\w.]+)(?: ([^:]*))?: (.*=.*)$")
GAIN = re.compile(r"(?:^|, )transfer_gain=([-+0-9.eE]+)(?:,|$)")
COMMITTED_GAIN = re.compile(r"(?m)^a = ([-+0-9.eE]+)$")
ROW = re.compile(r"^row (\w+), (.*?): (.*)$")
TROUBLE = re.compile(r"\b(error|fail|failed|missed|not measured|timed out)\b", re.IGNORECASE)


def run(config, bench, corners, out, cores, samples=None, at=()):
    """Run one bench and collect its figure lines, row lines and every sign of trouble."""
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners),
               "--out", str(out), "-j", str(cores)]
    if samples is not None:
        command += ["--samples", str(samples)]
    for setting in at:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "record.log").write_text(text)

    figures, rows, problems = [], [], []
    for line in text.splitlines():
        found = FIGURES.match(line)
        if found and found.group(1) == bench:
            figures.append((found.group(2), found.group(3) or "", found.group(4)))
        elif ROW.match(line):
            rows.append(ROW.match(line).groups())
        elif TROUBLE.search(line):
            problems.append(line.strip())
    if result.returncode != 0:
        problems.append(f"signoff sim exited with {result.returncode}")
    if not figures:
        problems.append("no figures were printed")
    return {"command": " ".join(command), "figures": figures, "rows": rows, "problems": problems}


def section(title, report):
    lines = [f"## {title}", "", f"`{report['command']}`", ""]
    if report["figures"]:
        lines += ["| Corner | Condition | Figures |", "|---|---|---|"]
        lines += [f"| {corner} | {condition} | {values} |"
                  for corner, condition, values in report["figures"]]
        lines.append("")
    if report["rows"]:
        lines += ["| Row | Status | Figure |", "|---|---|---|"]
        lines += [f"| {name} | {status} | {figure} |" for name, status, figure in report["rows"]]
        lines.append("")
    if report["problems"]:
        lines += ["Failures and errors:", ""] + [f"- {problem}" for problem in report["problems"]]
        lines.append("")
    return lines


def transfer_gains(report, corners):
    """Transfer gain a at each crossing from the dac_step figures, against the committed a."""
    committed = float(COMMITTED_GAIN.search(Path("bulquad/transfer_gain.txt").read_text()).group(1))
    found = {}
    for corner, _, values in report["figures"]:
        gain = GAIN.search(values)
        if gain:
            found[corner] = float(gain.group(1))
    lines = [
        "The transfer gain a of each crossing, from the dac_step runs below, against the committed",
        f"a = {committed:g} (bulquad/transfer_gain.txt). Every recovered magnitude is scaled by the",
        "committed a over the crossing's own, so the last column is the gain error that a alone adds.",
        "",
        "| Crossing | a | Magnitude error from a |",
        "|---|---|---|",
    ]
    for corner in corners:
        if corner in found:
            lines.append(f"| {corner} | {found[corner]:.5f} | {100 * (committed / found[corner] - 1):+.2f} % |")
        else:
            lines.append(f"| {corner} | not measured | |")
            report["problems"].append(f"no transfer gain at {corner}")
    return lines + [""]


def crossings(args):
    corners = list(CROSSINGS)
    reports = []
    for bench, cell in CROSSING_BENCHES:
        # only the comparator's row has mismatch samples; other benches would run unmatched copies
        samples = args.samples if bench == "comparator" else None
        report = run("benches/crossings.toml", bench, corners, args.out / bench, args.cores, samples)
        reports.append((f"{bench} ({cell})", report))
        if bench == "dac_step":
            gains = transfer_gains(report, corners)
    reports.append((f"channel (whole channel at {args.channel})",
                    run("benches/crossings.toml", "channel", [args.channel],
                        args.out / "channel", args.cores)))
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (benches/record.py). Each block's shortest bench runs once",
        "at the crossings of the specification's supply, temperature and process ranges, with",
        "passives against transistors, and the whole channel runs once at one of them. Figures",
        "come from the netlists that signoff simulates: the extracted CDAC array and the",
        f"schematics of the other blocks. The comparator ran {args.samples} mismatch samples a",
        "crossing, and every other bench ran without mismatch.",
        "",
        "| Crossing | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CROSSINGS.items()]
    lines.append("")
    print("\n".join(gains))
    lines += gains
    return lines, reports


def source_state() -> str:
    """The commit that the runs simulate, read before they start, and whether its sources differ."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "spice", "benches", "layout", "rtl",
                              "signoff/*.toml"], capture_output=True, text=True, check=True).stdout.strip()
    state = "with uncommitted changes in spice/, benches/, layout/, rtl/ or signoff/*.toml" if changed \
        else "with spice/, benches/, layout/, rtl/ and signoff/*.toml as committed"
    return f"Run of commit {commit}, {state}."


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/record.py", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("plan", choices=("crossings",))
    parser.add_argument("--channel", choices=sorted(CROSSINGS),
                        help="the crossing at which the whole channel runs (crossings)")
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--samples", type=int, default=3,
                        help="mismatch samples for the rows that have any (crossings)")
    args = parser.parse_args(argv)
    if args.plan == "crossings" and args.channel is None:
        parser.error("crossings needs --channel")

    args.out = Path("build/record") / args.plan
    run_named = source_state()
    lines, reports = crossings(args)
    lines += [run_named, ""]
    failed = 0
    for title, report in reports:
        lines += section(title, report)
        failed += bool(report["problems"])
    lines += [f"Runs with failures or errors: {failed} of {len(reports)}.", ""]
    page = Path("doc") / f"{args.plan.replace('-', '_')}.md"
    page.write_text("\n".join(lines))
    print(f"wrote {page}: {failed} of {len(reports)} runs with failures or errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
