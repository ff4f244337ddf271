import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIGURATIONS = ("signoff/sram.limits.toml", "signoff/sram.toml")

# The sizer's figure: the figure of signoff's rows that it stands in for.
# The write and its read-back are judged on the lumped 16-row column, so
# write0_ns and write1_ns carry the read margin of the long bit line.
FIGURES = {
    "snm0_mv": "bitcell.snm0_mv",
    "snm1_mv": "bitcell.snm1_mv",
    "read_held0_mv": "bitcell.read_held0_mv",
    "read_held1_mv": "bitcell.read_held1_mv",
    "write0_ns": "bitcell.write0_ns",
    "write1_ns": "bitcell.write1_ns",
    "halfselect_held1_mv": "bitcell.halfselect_held1_mv",
    "halfselect_duty_max": "bitcell.halfselect_duty_max",
    "margin_mv": "write_read.margin_mv",
}
# Violations are scaled by these, so that Optuna weighs rows alike
SCALES = {"mv": 100.0, "ns": 50.0, "max": 0.1}


class RowError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str            # the specification's row
    figure: str          # the sizer's figure
    bound: str           # "min" or "max"
    limit: float
    worst_sample: bool   # a Monte Carlo row judged on every sample

    def violation(self, value):
        """Positive by how far VALUE misses the row, scaled; zero or less where met."""
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RowError(f"{self.name}: {value!r} is not a figure")
        scale = SCALES[self.figure.rsplit("_", 1)[-1]]
        excess = (self.limit - value) if self.bound == "min" else (value - self.limit)
        return excess / scale

    def met(self, value):
        return self.violation(value) <= 0


@dataclass(frozen=True)
class Statistic:
    name: str
    figure: str
    statistic: str       # "sigma/mean" or "mean"
    bound: str
    limit: float


def load(root="."):
    """The rows that judge the sizer's figures, from the configuration's
    rows at 0.8 V (stretch rows and rows at other conditions left out)."""
    wanted = {value: key for key, value in FIGURES.items()}
    rows, statistics = [], []
    for name in CONFIGURATIONS:
        path = Path(root) / name
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RowError(f"{path}: {error}") from error
        for row in table.get("spec", []):
            figure = wanted.get(row.get("figure"))
            if figure is None or row.get("stretch") or "at" in row:
                continue
            for bound in ("min", "max"):
                if bound not in row:
                    continue
                if "statistic" in row:
                    statistics.append(Statistic(row["name"], figure, row["statistic"], bound,
                                                float(row[bound])))
                else:
                    rows.append(Row(row["name"], figure, bound, float(row[bound]),
                                    "samples" in row))
    missing = sorted(set(FIGURES) - {row.figure for row in rows})
    if missing:
        raise RowError(f"no row bounds {', '.join(missing)}")
    return rows, statistics


def violations(rows, figures_by_corner):
    """{row: the largest violation over the corners} of nominal figures."""
    result = {}
    for row in rows:
        values = [figures[row.figure] for figures in figures_by_corner.values()]
        if not values:
            raise RowError(f"{row.name}: no corner")
        result[row.name] = max(row.violation(value) for value in values)
    return result
