import tomllib
from pathlib import Path

# Rows 1 to 3 of the specification: hold, read disturb and write
ROWS_1_TO_3 = ("hold_snm0", "hold_snm1", "hold_snm0_mc", "hold_snm0_mc_mean", "hold_snm1_mc",
               "hold_snm1_mc_mean", "snm_crosscheck", "read_held0", "read_held1", "write_t0",
               "write_t1", "halfselect_held1")
JUDGED_BY_COUNT = "write_read_16x2"


def project_rows(root="."):
    """The rows that the project's own configuration adds to the specification."""
    table = tomllib.loads((Path(root) / "signoff" / "sram.toml").read_text())
    return tuple(row["name"] for row in table.get("spec", []))


def qualifies(candidate, reference, project):
    """Why CANDIDATE ({"area_um2", "signoff": outcome}) may not replace
    REFERENCE, the shipped sizing's own; an empty list where it may."""
    ours, theirs = candidate["signoff"], reference["signoff"]
    reasons = [f"misses {row}" for row in ROWS_1_TO_3 if row in ours["failed"]]
    reasons += [f"misses {row}, which the shipped sizing meets" for row in project
                if row != JUDGED_BY_COUNT and row in ours["failed"]
                and row not in theirs["failed"]]
    if ours["write_read_misses_ss"] > theirs["write_read_misses_ss"]:
        reasons.append(f"misses {JUDGED_BY_COUNT} at ss in {ours['write_read_misses_ss']} "
                       f"samples against {theirs['write_read_misses_ss']}")
    if candidate["area_um2"] > reference["area_um2"] + 1e-9:
        reasons.append(f"{candidate['area_um2']:.4f} um2 against {reference['area_um2']:.4f}")
    return reasons


def choose(candidates, reference, project):
    """The qualifying candidate with the least hold-1 leakage (then the least
    area, then the lowest trial), or None."""
    found = [case for case in candidates if not qualifies(case, reference, project)]
    if not found:
        return None
    return min(found, key=lambda case: (case["signoff"]["leak_ratio_q1_tt"],
                                        case["area_um2"], case["trial"]))


def dominates(a, b):
    """A dominates B where it is no worse in both objectives and better in one."""
    return a[0] <= b[0] and a[1] <= b[1] and (a[0] < b[0] or a[1] < b[1])


def objectives(case):
    return case["area_um2"], case["nominal"]["tt"]["leak_ratio_q1"]


def pareto(found, tier=2):
    """The cases of at least TIER that no tier refused and no other such case
    dominates, by area."""
    live = [case for case in found if case["tier"] >= tier and "refused" not in case]
    front = [case for case in live
             if not any(dominates(objectives(other), objectives(case)) for other in live)]
    return sorted(front, key=lambda case: (objectives(case), case["trial"]))


def table(found):
    lines = [f"{'trial':>5} {'tier':>4} {'area um2':>8} {'leak tt':>8} {'margin ss':>9} "
             f"{'snm1 fs':>8} {'fault fs':>8}  point"]
    for case in pareto(found):
        nominal = case["nominal"]
        lines.append(
            f"{case['trial']:5d} {case['tier']:4d} {case['area_um2']:8.4f} "
            f"{nominal['tt']['leak_ratio_q1']:8.3f} {nominal['ss']['margin_mv']:9.1f} "
            f"{nominal['fs']['snm1_mv']:8.1f} {case['fault_snm1_mv']['fs']:8.1f}  "
            f"{case['point'].key()}")
    return "\n".join(lines)


MARKERS = {1: ("x", "tier 1 only"), 2: ("o", "tier 2, refused by the screen of tier 3"),
           3: ("s", "tier 3"), 4: ("D", "tier 4")}


def plot(found, path, title, area_limit=None):
    """Area against leak_ratio_q1 at tt of every simulated case, each marked by
    the last tier it passed, with the trials that passed the screen of tier 3
    filled, and the area of the shipped cell as a line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    groups = [(tier, marker, label, lambda case, tier=tier: case["tier"] == tier
               and not (tier == 2 and case.get("screen", {}).get("passed")))
              for tier, (marker, label) in MARKERS.items()]
    groups.insert(2, (2, "o", "tier 2, passed the screen of tier 3",
                      lambda case: case["tier"] == 2 and case.get("screen", {}).get("passed")))
    for number, (tier, marker, label, wanted) in enumerate(groups):
        points = [objectives(case) for case in found if "nominal" in case and wanted(case)]
        if not points:
            continue
        filled = "passed the screen" in label or marker == "x"
        style = {"color": f"C{number}"} if filled else {"facecolors": "none",
                                                        "edgecolors": f"C{number}"}
        axes.scatter([p[0] for p in points], [p[1] for p in points], marker=marker,
                     s=18 if marker == "x" else 26, label=f"{label} ({len(points)})", **style)
    if area_limit is not None:
        axes.axvline(area_limit, color="0.4", linewidth=0.8, linestyle="--",
                     label=f"shipped cell, {area_limit:.3f} um2")
    axes.set_xlabel("drawn area of bitcell_5t (um2)")
    axes.set_ylabel("leak_ratio_q1 at tt, nominal")
    axes.set_yscale("log")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
