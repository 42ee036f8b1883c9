"""Writes doc/results.rst, the datasheet's tables, from a whole sign-off run and the nominal thresholds at the crossings."""
import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.common import MeasureError  # noqa: E402
from measure.runs import bench_figures  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
THRESHOLDS = 15
LSB_MV = 50.0
DUTY_CODES = 8
BLOCKS = (("th", "track-and-hold and followers (two)"), ("ladder", "reference ladder and replicas"),
          ("stage1", "preamp stage 1"), ("stage2", "preamp stage 2"), ("slices", "comparator slices"),
          ("adjuster", "duty/delay adjuster"), ("encoder", "encoder"), ("bias", "bias"),
          ("reference", "reference inputs"))
CONFIG_SOURCE = {
    "jarf": "schematic, slice and adjuster extracted",
    "core": "extracted slice and adjuster",
}
MODEL_BENCHES = {"model": "model", "agreement": "model against the whole circuit",
                 "encoder_bench": "RTL in Icarus", "encoder_reset": "RTL and gate netlist in Icarus",
                 "encoder_flow": "OpenROAD flow, sky130hd slow and fast Liberty"}


def offset_and_gain(thresholds_mv):
    """Offset (mid-point of the end thresholds) in mV and full-scale gain error in %.

    The end thresholds ideally lie at -350 and +350 mV, so the span is 14 LSB.
    """
    if len(thresholds_mv) != THRESHOLDS:
        raise MeasureError(f"{len(thresholds_mv)} thresholds, expected {THRESHOLDS}")
    first, last = thresholds_mv[0], thresholds_mv[-1]
    ideal_span = (THRESHOLDS - 1) * LSB_MV
    return (first + last) / 2, ((last - first) / ideal_span - 1) * 100


def thresholds_from(folder):
    names = [f"threshold{k}_mv" for k in range(1, THRESHOLDS + 1)]
    figures = bench_figures(folder, names)
    return [figures[name] for name in names]


def read_values(folder):
    """(row, where) -> (value, unit) from a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            try:
                values[(line["row"], line["where"])] = (float(line["value"]), line["unit"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: garbled line {line}") from None
    return values


def read_statuses(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    report = json.loads(path.read_text())
    try:
        items = report["checks"]["spec"]["items"]
    except KeyError:
        raise MeasureError(f"{path} has no spec check") from None
    return {item["name"]: ("pending" if "pending" in item else item["status"]) for item in items}, report


def spec_rows(config_path):
    """Every [[spec]] of a configuration and the files it includes, in order."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = []
    include = config.get("include")
    if include:
        rows += spec_rows(ROOT / include)
    return rows + [dict(row) for row in config.get("spec", [])]


def stretch_status(report, name):
    """signoff lists a stretch row only in a note of its spec check, 'stretch row NAME, met ...'."""
    prefix = f"stretch row {name}, "
    for note in report["checks"]["spec"].get("notes", []):
        if note.startswith(prefix):
            word = note[len(prefix):].split()[0]
            return {"met": "pass", "missed": "fail"}.get(word)
    return None


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def corner_cells(values, name, corners, missing_ok=False):
    cells = []
    for corner in CORNERS:
        found = [value for (row, where), (value, _) in values.items()
                 if row == name and where.split()[0] == corner]
        if corner not in corners:
            cells.append("")
        elif not found and missing_ok:
            cells.append("not run")
        elif not found:
            raise MeasureError(f"row {name} has no figure at {corner}")
        else:
            cells.append(f"{found[0]:.4g}")
    return cells


def source_of(row, config):
    bench = row["figure"].split(".")[0]
    return MODEL_BENCHES.get(bench, CONFIG_SOURCE[config])


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + rows:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return lines + [""]


def row_table(configs):
    out = []
    for config, folder in configs:
        rows = spec_rows(ROOT / "signoff" / f"{config}.toml")
        values = read_values(folder)
        statuses, report = read_statuses(folder)
        for row in rows:
            status = statuses.get(row["name"])
            if status is None and row.get("stretch"):
                status = stretch_status(report, row["name"])
            if status is None:
                raise MeasureError(f"row {row['name']} has no status in {folder}/report.json")
            if row.get("samples"):
                where = [key for key in values if key[0] == row["name"]]
                if not where:
                    raise MeasureError(f"row {row['name']} has no figure in {folder}")
                value = values[where[0]][0]
                cells = [f"{value:.4g} ({where[0][1]})", "", ""]
            else:
                cells = corner_cells(values, row["name"], row.get("corners", CORNERS), status != "pass")
            status = {"pass": "met", "fail": "missed", "pending": "missed, pending"}.get(status, status)
            if row.get("stretch"):
                status += " (stretch)"
            out.append([row["about"], limit_text(row), *cells, source_of(row, config),
                        f"{config}.toml", status])
    return table(["Row", "Limit", "tt", "ss_cold", "ff_hot", "Source", "Run", "Status"], out)


def run_of(folder, bench, corner):
    return Path(folder) / "spec" / bench / corner


def side_tables(jarf, core, crossings):
    lines = ["Aperture delay and track-and-hold", "---------------------------------", "",
             "From the th bench (schematic track-and-hold loaded by the preamp array, extracted adjuster).", ""]
    rows = []
    for corner in CORNERS:
        figures = bench_figures(run_of(jarf, "th", corner), ["aperture_ns", "sndr_db", "front_settle_ns"])
        rows.append([corner, f"{figures['aperture_ns'] * 1000:.0f}", f"{figures['sndr_db']:.1f}",
                     f"{figures['front_settle_ns']:.3f}"])
    aperture = ("Aperture delay (ps), from the CLK pin's fall to the instant of the 50 Ohm source voltage that is held. "
                "The VIP and VIN pins lag that source, so the delay from the pins is longer")
    lines += table(["Corner", aperture, "SNDR at 193.75 MHz (dB)", "Stage 2 settled, from CLK fall (ns)"], rows)

    lines += ["Offset and gain error", "---------------------", "",
              "From the nominal clocked thresholds (no mismatch), each resolved to 0.6 mV by the clocked search.",
              "The offset is the mid-point of thresholds 1 and 15, and the gain error compares their span with",
              "the ideal 700 mV. The crossings come from the nominal bench run by ``make crossings-nominal``.", ""]
    runs = [(corner, run_of(jarf, "nominal", corner)) for corner in CORNERS]
    runs += [(f"{name} (crossing)", run_of(folder, "nominal", name)) for name, folder in crossings]
    rows = []
    for label, run in runs:
        thresholds = thresholds_from(run)
        offset, gain = offset_and_gain(thresholds)
        rows.append([label, f"{thresholds[0]:.1f}", f"{thresholds[-1]:.1f}", f"{offset:+.2f}", f"{gain:+.2f}"])
    lines += table(["Corner", "Threshold 1 (mV)", "Threshold 15 (mV)", "Offset (mV)", "Gain error (%)"], rows)

    lines += ["Power by block", "--------------", "",
              "From the power bench at tt (whole circuit on transistors, encoder included, full-scale sine).", ""]
    figures = bench_figures(run_of(jarf, "power", "tt"), [f"{name}_mw" for name, _ in BLOCKS] + ["power_mw"])
    rows = [[text, f"{figures[f'{name}_mw']:.2f}"] for name, text in BLOCKS]
    rows.append(["total", f"{figures['power_mw']:.2f}"])
    lines += table(["Block", "Power (mW)"], rows)

    lines += ["Evaluation edge and duty by DUTY code", "-------------------------------------", "",
              "From the duty bench on the extracted adjuster (core configuration), DELAY at the working code.",
              "The edge is the CLKE rise after the CLK fall.", ""]
    names = [name for code in range(DUTY_CODES) for name in (f"duty_code{code}_pct", f"eval_delay_code{code}_ns")]
    figures = {corner: bench_figures(run_of(core, "duty", corner), names) for corner in CORNERS}
    rows = []
    for code in range(DUTY_CODES):
        cells = [str(code)]
        for corner in CORNERS:
            cells.append(f"{figures[corner][f'duty_code{code}_pct']:.1f}")
            cells.append(f"{figures[corner][f'eval_delay_code{code}_ns']:.3f}")
        rows.append(cells)
    header = ["DUTY"] + [f"{text} {corner}" for corner in CORNERS for text in ("duty (%)", "edge (ns)")]
    lines += table(header, rows)
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jarf", default="build/signoff/jarf")
    parser.add_argument("--core", default="build/signoff/core")
    parser.add_argument("--crossings", default="build/crossings_nominal")
    parser.add_argument("--commit", required=True, help="the commit that the runs were made on")
    parser.add_argument("--out", default=str(ROOT / "doc" / "results.rst"))
    arguments = parser.parse_args()

    crossing_names = [corner["name"] for corner in
                      tomllib.loads((ROOT / "bench" / "crossings.toml").read_text())["corner"]]
    lines = [f".. Generated by doc/results.py from the whole sign-off run on commit {arguments.commit}",
             "   and the nominal thresholds at the crossings; do not edit.", "",
             "Every row", "---------", "",
             f"All figures come from ``signoff run`` of both configurations on commit {arguments.commit}.",
             "A blank cell is a corner at which the row is not set.", ""]
    lines += row_table([("jarf", arguments.jarf), ("core", arguments.core)])
    lines += side_tables(arguments.jarf, arguments.core,
                         [(name, arguments.crossings) for name in crossing_names])
    Path(arguments.out).write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
