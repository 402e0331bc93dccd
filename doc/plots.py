"""Datasheet plots and results table from a sign-off run"""

import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "frontend" / "spec"
OUT = ROOT / "doc"
CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
STAMP = {"Software": "make datasheet (doc/plots.py), from the sign-off run in build/signoff/frontend"}


class PlotError(RuntimeError):
    pass


def read_columns(path):
    if not path.exists():
        raise PlotError(f"{path} is missing; run the sign-off first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path} is empty")
    try:
        return {name: [float(row[name]) for row in rows] for name in rows[0]}
    except ValueError:
        raise PlotError(f"{path} holds a value that is not a number") from None


def model_folder(corner):
    return SPEC / "model" / corner


def response_codes():
    """The channel's response at three trim codes, transistors and model, at typical."""
    folder = model_folder("typical")
    files = sorted(folder.glob("response_code*.csv"))
    if len(files) != 3:
        raise PlotError(f"{folder} holds {len(files)} responses, expected 3")
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for path, colour in zip(files, ["tab:blue", "tab:orange", "tab:green"]):
        data = read_columns(path)
        code = int(path.stem.removeprefix("response_code"))
        axes.semilogx(data["freq_hz"], [20 * math.log10(g) for g in data["gain"]], color=colour,
                      label=f"code {code}, transistors")
        axes.semilogx(data["freq_hz"], [20 * math.log10(g) for g in data["gain_model"]], color=colour,
                      linestyle="--", label=f"code {code}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_ylim(20, 46)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    axes.set_title("Response at three trim codes, typical corner", fontsize=9)
    save(figure, "response_codes.png")


def corner_against_code():
    """Low corner against code at the three corners, model curves and transistor points."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        model = read_columns(model_folder(corner) / "model_corner.csv")
        points = [(c, f) for c, f in zip(model["code"], model["flo_model_hz"]) if not math.isnan(f)]
        axes.loglog([p[0] for p in points], [p[1] for p in points], color=COLOURS[corner],
                    label=f"{corner}, model")
        channel = read_columns(model_folder(corner) / "channel_corner.csv")
        axes.loglog(channel["code"], channel["flo_hz"], "o", color=COLOURS[corner],
                    label=f"{corner}, transistors")
    axes.axhspan(0.85, 1.15, color="grey", alpha=0.15, label="0.85 to 1.15 Hz")
    axes.set_xlabel("trim code")
    axes.set_ylabel("low corner (Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Low corner against trim code", fontsize=9)
    save(figure, "corner_vs_code.png")


def noise_density():
    """Input-referred noise density at the model's code, transistors and model."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = read_columns(model_folder(corner) / "noise_density.csv")
        axes.loglog(data["freq_hz"], [1e9 * v for v in data["density_v"]], color=COLOURS[corner],
                    label=f"{corner}, transistors")
        axes.loglog(data["freq_hz"], [1e9 * v for v in data["density_model_v"]], color=COLOURS[corner],
                    linestyle="--", label=f"{corner}, model")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("Input-referred noise density, 1 kOhm source included", fontsize=9)
    save(figure, "noise_density.png")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=100, metadata=STAMP)
    plt.close(figure)
    print(f"wrote doc/{name}", flush=True)


def limits():
    rows = {}
    for name in ("frontend.limits.toml", "frontend.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def margin(value, row):
    edges = [value - row["min"] if "min" in row else None, row["max"] - value if "max" in row else None]
    edges = [edge for edge in edges if edge is not None]
    return f"{min(edges):.3g}" if edges else ""


def results_table():
    """Every row at each corner, with its limit and the least margin, as markdown."""
    rows = limits()
    values = {}
    with open(SPEC / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], {}).setdefault(record["where"], []).append(float(record["value"]))
    lines = ["| row | limit | unit | typical | slow | fast | least margin |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        limit = " to ".join(str(row[k]) for k in ("min", "max") if k in row) or "reported"
        if "min" in row and "max" not in row:
            limit = f"at least {row['min']}"
        if "max" in row and "min" not in row:
            limit = f"at most {row['max']}"
        found = values.get(name, {})
        cells, worst = [], []
        for corner in CORNERS:
            at = [v for where, vs in found.items() if where.split(",")[0].split()[0] == corner for v in vs]
            cells.append(", ".join(dict.fromkeys(f"{v:.4g}" for v in at)))
            worst += [margin(v, row) for v in at]
        least = min((float(m) for m in worst if m), default=None)
        kind = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{kind} | {limit} | {row.get('unit', '')} | {' | '.join(cells)} | "
                     f"{'' if least is None else f'{least:.3g}'} |")
    table = "\n".join(lines) + "\n"
    (ROOT / "build" / "datasheet").mkdir(parents=True, exist_ok=True)
    (ROOT / "build" / "datasheet" / "table.md").write_text(table)
    print(table)


def main():
    try:
        response_codes()
        corner_against_code()
        noise_density()
        results_table()
    except PlotError as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
