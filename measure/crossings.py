"""Runs each block's shortest bench at the crossings of the specification's ranges, and writes doc/crossings.rst."""
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure.common import MeasureError

CONFIG = "bench/crossings.toml"
BENCHES = ["th", "nominal", "resolve", "duty"]
OUT = Path("build/crossings")
REPORT = Path("doc/crossings.rst")
CROSSINGS = {
    "ss_hot": "slow, 1.62 V, 85 C, resistors and capacitors high",
    "ff_hot_low": "fast, 1.62 V, 85 C, resistors and capacitors low",
    "ff_cold_high": "fast, 1.98 V, -20 C, resistors and capacitors low",
    "ss_passives_low": "slow, 1.62 V, -20 C, resistors and capacitors low",
    "ff_passives_high": "fast, 1.98 V, 85 C, resistors and capacitors high",
}
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_rows(path):
    """Rows of a signoff table.md, each a dict by column name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise MeasureError(f"{path}: unexpected columns {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise MeasureError(f"{path}: cannot read row {line[:60]}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def run(corner):
    folder = OUT / corner
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--out", str(folder), "-j", "1"]
    with open(OUT / f"{corner}.log", "w") as log:
        return subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode


def source_version():
    """The commit the runs were made on, marked when the tree had changes."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if commit.returncode != 0:
        raise MeasureError("git cannot name the commit of this run")
    return commit.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(results, version):
    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench (th, the nominal thresholds, resolve and duty) was run once at each",
        "crossing of the specification's supply, temperature and process ranges, with every row of",
        "signoff/jarf.toml judged there as at a corner. The slice and the adjuster are simulated as their",
        "extracted layouts in every run and the front end as schematics, and signoff's status column calls",
        "such a mixed run \"on the schematic\". This file is written by",
        "``make crossings`` (measure/crossings.py) from the tables that ``signoff sim`` left in",
        f"build/crossings, on commit {version}.",
        "",
    ]
    for corner, (code, rows) in results.items():
        title = f"{corner}: {CROSSINGS[corner]}"
        lines += [title, "-" * len(title), ""]
        if code != 0:
            lines += [f"``signoff sim`` exited with code {code}, as it does when a row is missed or a run "
                      f"fails (log in build/crossings/{corner}.log).", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Figure",
                  "     - Where", "     - Status"]
        for row in rows:
            figure = f"{row['Worst']} {row['Unit']}".strip()
            lines += [f"   * - {row['Row']}", f"     - {row['Limit']} {row['Unit']}".rstrip(),
                      f"     - {figure}", f"     - {row['Where']}", f"     - {row['Status']}"]
        lines.append("")
    return "\n".join(lines)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    version = source_version()
    corners = list(CROSSINGS)
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        codes = list(pool.map(run, corners))
    results = {corner: (code, read_rows(OUT / corner / "spec" / "table.md")) for corner, code in zip(corners, codes)}
    REPORT.write_text(report(results, version))
    print(f"wrote {REPORT}")
    return 0 if all(code == 0 for code in codes) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
