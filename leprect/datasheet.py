# ==============================================================================
# datasheet.py    Tables of the datasheet from a sign-off run
# ==============================================================================
"""Usage: python3 -m leprect.datasheet RUN_LABEL OUT_RST

Reads the rows of signoff/leprect.toml and signoff/core.toml with their
limits, the values of the last `signoff run` of each (build/signoff/NAME/
spec/values.csv) and the model bench's printed figures at each corner, and
writes the datasheet's electrical characteristics and model parameters as
reStructuredText tables. RUN_LABEL names the run in the tables.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")

# benches whose deck simulates the drawn core; the rest run schematics only
ON_CORE = {"chain", "pce", "clamp", "lim_loop", "lim_leak", "cold_start", "iq", "ldo_step", "ldo_loop", "pce_core", "stress"}

MODEL_PARAMETERS = (
    ("r_quiet_mohm", "Mohm", "limiter and divider below the clamp"),
    ("v_knee_v", "V", "clamp knee"),
    ("v_soft_mv", "mV", "width of the knee"),
    ("g_shunt_ms", "mS", "shunt conductance above the knee"),
    ("dv_rf_mv", "mV", "rise of the knee under RF, from the +6 dBm free-rail run"),
    ("irf_0dbm_mid_ua", "uA", "rectifier current at 0 dBm into 1.1 V"),
    ("v_noload_v", "V", "regulator output with no load"),
    ("g_loop_ms", "mS", "load regulation as a conductance"),
    ("r_on_ohm", "ohm", "pass resistance at the dropout point"),
    ("i_quiet_ua", "uA", "rail draw of bias, regulator and POR"),
    ("v_rise_v", "V", "POR release"),
    ("v_fall_v", "V", "POR reset"),
    ("v_ok_v", "V", "vout that allows the release"),
)

MODEL_FIGURES = (
    ("vrect_6dbm_transistors_v", "V", "rail of the held-load transistor run, +6 dBm, 100 uA"),
    ("vrect_transistors_v", "V", "rail of the held-load transistor run, 0 dBm, 100 uA"),
    ("vrect_model_v", "V", "model's settled rail in its 0 dBm cold start"),
    ("t_release_us", "us", "model's release time, 0 dBm cold start"),
    ("vout_release_v", "V", "model's vout at the release"),
    ("vout_v", "V", "model's vout 9 to 10 us into the start"),
    ("vrail6_max_v", "V", "model's highest rail, +6 dBm cold start"),
)


class DatasheetError(ValueError):
    """A run or configuration that the tables cannot be made from."""


def rows_of(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += rows_of(ROOT / name)
    return rows + data.get("spec", [])


def values_of(folder):
    path = Path(folder, "spec", "values.csv")
    if not path.is_file():
        raise DatasheetError(f"no values from a sign-off run in {path}")
    values = {}
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"]), entry["unit"]))
    return values


def printed(folder, figure):
    """[(where, value, unit)] of a figure read from the runs' logs, for a row with no value in values.csv."""
    bench, name = figure.split(".")
    found = []
    for corner in CORNERS:
        log = Path(folder, "spec", bench, corner, "run.log")
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log.read_text()) if log.is_file() else None
        if match:
            found.append((corner, float(match[1]), ""))
    return found


def margin(value, row):
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}"


def number(value):
    return f"{value:.4g}"


def source(row):
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    return "extracted layout" if bench in ON_CORE else "schematic"


def characteristics(configs, label):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 12 10 10 10 10 14", "",
             "   * - Row", "     - Limit", "     - Typical", "     - Worst", "     - Margin", "     - Unit",
             "     - Source"]
    for config, folder in configs:
        values = values_of(folder)
        for row in rows_of(config):
            found, missing = values.get(row["name"]), ""
            if not found:
                found = printed(folder, row["figure"])
                corners = {where for where, _, _ in found}
                missing = ", ".join(corner for corner in CORNERS if corner not in corners)
            if not found:
                cells = (row["name"], limit_text(row), "not measured", "", "", row.get("unit", ""), source(row))
            else:
                typical = [value for where, value, _ in found if where.split()[0] == "tt"]
                worst = min((value for _, value, _ in found), key=lambda value: margin(value, row))
                cells = (row["name"] + (" (stretch)" if row.get("stretch") else ""), limit_text(row),
                         number(min(typical, key=lambda value: margin(value, row))) if typical else "",
                         number(worst) + (f", none at {missing}" if missing else ""),
                         number(margin(worst, row)), row.get("unit", found[0][2]), source(row))
            lines.append(f"   * - {cells[0]}")
            lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("")
    lines.append(f"Values from {label}; a negative margin is a missed row.")
    return "\n".join(lines)


def model_figures(folder):
    table = {}
    for corner in CORNERS:
        log = Path(folder, "spec", "model", corner, "command.log")
        if not log.is_file():
            raise DatasheetError(f"no model bench output in {log}")
        table[corner] = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log.read_text())}
    return table


def model_table(folder, entries, label):
    figures = model_figures(folder)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 8 34 12 12 12", "",
             "   * - Parameter", "     - Unit", "     - Meaning", "     - tt", "     - slow", "     - fast"]
    for name, unit, meaning in entries:
        lines += [f"   * - {name}", f"     - {unit}", f"     - {meaning}"]
        for corner in CORNERS:
            value = figures[corner].get(name)
            lines.append(f"     - {number(value) if value is not None else 'none'}")
    lines.append("")
    lines.append(f"Values from the model bench of {label}.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    label, out = argv[1], Path(argv[2])
    build = ROOT / "build" / "signoff"
    parts = [
        f".. Generated by leprect/datasheet.py from {label}; do not edit by hand.",
        "",
        ".. electrical-characteristics",
        "",
        characteristics([(ROOT / "signoff" / "leprect.toml", build / "leprect"),
                         (ROOT / "signoff" / "core.toml", build / "core")], label),
        "",
        ".. model-parameters",
        "",
        model_table(build / "leprect", MODEL_PARAMETERS, label),
        "",
        ".. model-figures",
        "",
        model_table(build / "leprect", MODEL_FIGURES, label),
        "",
    ]
    out.write_text("\n".join(parts))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (DatasheetError, KeyError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
