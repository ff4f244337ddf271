import json
from pathlib import Path

from purl_tiles import sizing
from purl_tiles.cells import bitcell_5t

from purl_tiles.benches import timing

from . import cases, evaluate, rows, screen, space

# Sizings the first generation starts from: the recorded attempts that keep
# today's topology, and the lever of the device probe pulldown_low_gate
# (attempt 8 with a 0.25 um M1)
SEEDS = ("sizing/attempts/bitcell_5t_attempt6.toml", "sizing/attempts/bitcell_5t_attempt7.toml",
         "sizing/attempts/bitcell_5t_attempt8.toml")
PROBE_L1 = 250


def suggest(trial):
    left_type = trial.suggest_categorical("left_type", list(space.LEFT_TYPES))
    w_left = trial.suggest_int("w_left", *space.LEFT_WIDTH, step=space.STEP_NM)
    lengths = [trial.suggest_int(f"l{n}", *space.LENGTH, step=space.STEP_NM) for n in range(1, 6)]
    w3 = trial.suggest_int("w3", *space.PULLUP_WIDTH, step=space.STEP_NM)
    w5 = trial.suggest_int("w5", *space.PULLUP_WIDTH, step=space.STEP_NM)
    return space.Point(left_type, w_left, *lengths, w3, w5).check()


def seed_points(root="."):
    points = []
    for path in SEEDS:
        sized = sizing.read(Path(root) / path, bitcell_5t.TOPOLOGY.polarities)
        points.append(space.from_sizing(sized))
    shipped = points[-1]
    points.append(space.Point(**{**shipped.as_dict(), "l1": PROBE_L1}))
    return points


def tier1(points, folder, cache):
    """{point: None, or why the geometry or the grid screen refuses it}.
    CACHE keeps the screen's verdict on each device size between batches."""
    verdicts, wanted = {}, set()
    for point in points:
        try:
            space.geometry(point)
        except space.SpaceError as error:
            verdicts[point] = str(error)
            continue
        wanted.update(point.devices())
    new = sorted(device for device in wanted if device not in cache)
    if new:
        cache.update(screen.screen(new, folder))
    for point in points:
        if point in verdicts:
            continue
        refused = [f"{device[0]} W {device[1]} L {device[2]} nm: {cache[device]}"
                   for device in point.devices() if cache[device]]
        verdicts[point] = "; ".join(refused) if refused else None
    return verdicts


def run(trials, batch_size, seed, out, folder, command, workers=None, log=print):
    import optuna
    from optuna.trial import TrialState

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    row_list, _ = rows.load()
    sampler = optuna.samplers.NSGAIISampler(population_size=batch_size, seed=seed)
    study = optuna.create_study(directions=["minimize", "minimize"], sampler=sampler)
    for point in seed_points():
        study.enqueue_trial(point.as_dict())
    cache, number = {}, 0
    Path(out).mkdir(parents=True, exist_ok=True)
    for generation in range(-(-trials // batch_size)):
        size = min(batch_size, trials - number)
        asked = [study.ask() for _ in range(size)]
        points = [suggest(trial) for trial in asked]
        verdicts = tier1(points, f"{folder}/screen", cache)
        live = list(dict.fromkeys(p for p in points if verdicts[p] is None))
        results = evaluate.nominal(live, f"{folder}/batch{generation}", workers=workers) \
            if live else {}
        tier2 = [p for p in live if "error" not in results[p]
                 and evaluate.judge_nominal(row_list, results[p])[0]]
        screens = evaluate.screen_copies(tier2, f"{folder}/screen{generation}", workers) \
            if tier2 else {}
        screened = 0
        for trial, point in zip(asked, points):
            width, height = space.geometry(point) if not verdicts[point] or \
                "cannot be drawn" not in verdicts[point] else (0, 0)
            case = {"trial": trial.number, "batch": generation, "seed": seed,
                    "tier": 0, "area_um2": space.area_um2(point) if width else 0.0,
                    "width_nm": width, "height_nm": height, "point": point.as_dict()}
            if verdicts[point]:
                case["refused"] = verdicts[point]
                study.tell(trial, state=TrialState.FAIL)
            elif "error" in results[point]:
                case["tier"] = 1
                case["deck"], case["place"] = results[point]["place"]
                case["refused"] = "tier 2 cannot read a figure: " + results[point]["error"]
                study.tell(trial, state=TrialState.FAIL)
            else:
                result = results[point]
                passed, violation = evaluate.judge_nominal(row_list, result)
                case["tier"] = 2 if passed else 1
                case["deck"], case["place"] = result["place"]
                if not passed:
                    missed = sorted(name for name, value in violation.items() if value > 0)
                    case["refused"] = "tier 2 misses " + ", ".join(missed)
                screen_value = 1.0
                if passed:
                    copies = screens[point]
                    if isinstance(copies, str):
                        case["refused"] = "tier 3 screen cannot read a figure: " + copies
                    else:
                        ok, summary, reasons = evaluate.judge_copies(
                            row_list, [], {evaluate.SCREEN_CORNER: copies})
                        # Violation: the share of copies that miss a row, and how far
                        # the read's delay with its sigma margin passes the strobe
                        misses = max(entry.get("misses", 0) for entry in summary.values())
                        read = summary[f"write_read_16x2@{evaluate.SCREEN_CORNER}"]
                        over = (read["edge"] - timing.STROBE_NS) / timing.STROBE_NS \
                            if "edge" in read else 1.0
                        screen_value = misses / len(copies) + over
                        if ok:
                            screen_value = min(screen_value, 0.0)
                            screened += 1
                        else:
                            screen_value = max(screen_value, 1e-3)
                            case["refused"] = "tier 3 screen: " + "; ".join(reasons)
                        case["screen"] = {"copies": len(copies), "corner": evaluate.SCREEN_CORNER,
                                          "seed": 2001, "passed": ok, "rows": summary}
                case["violations"] = violation
                case["nominal"] = result["corners"]
                case["fault_snm1_mv"] = result["fault_snm1"]
                if "fault_error" in result:
                    case["fault_error"] = result["fault_error"]
                leak = result["corners"]["tt"]["leak_ratio_q1"]
                for name, value in violation.items():
                    trial.set_constraint(name, value)
                trial.set_constraint("tier3_screen", screen_value)
                study.tell(trial, [case["area_um2"], leak])
            cases.write(Path(out) / f"trial_{trial.number:04d}.toml", case, command)
            number += 1
        passed = sum(1 for p in live if "error" not in results[p]
                     and evaluate.judge_nominal(row_list, results[p])[0])
        log(f"generation {generation}: {size} trials, {len(live)} simulated, {passed} pass tier 2, "
            f"{screened} pass the screen of tier 3")
    Path(folder, "screen.json").write_text(json.dumps(
        [[*device, verdict] for device, verdict in sorted(cache.items())], indent=0))
    return study
