import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from purl_tiles import build

from . import batch, cases, evaluate, extract, front, rows, search, space

CASES = "tests/cases/sizer"


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m purl_tiles.sizer",
        description="Search of the 5T bitcell's sizing for the least drawn area and hold-1 "
                    "leakage that meet the specification's rows, in tiers, cheapest first.")
    commands = parser.add_subparsers(dest="command", required=True)
    found = commands.add_parser("search", help="tiers 1 and 2 under Optuna's NSGA-II sampler")
    found.add_argument("--trials", type=int, default=320)
    found.add_argument("--batch", type=int, default=16, help="trials of one generation")
    found.add_argument("--seed", type=int, default=1)
    found.add_argument("--out", default=CASES)
    copies = commands.add_parser("copies", help="tier 3: mismatch copies of recorded cases")
    copies.add_argument("cases", nargs="+")
    copies.add_argument("--copies", type=int, default=240)
    copies.add_argument("--seed", type=int, default=1001, help="seed of the first deck")
    copies.add_argument("--corners", default=None,
                        help="corners, with commas between them (default: ss, fs, sf, tt, ff)")
    copies.add_argument("--record", default=None,
                        help="table of the case to write into (default: tier3)")
    built = commands.add_parser(
        "extract", help="tier 4: each case's arrays built and extracted in a copy of the "
                        "sources; the read after a write on its 16-row column at the five "
                        "corners, its write recovery at ss and the guard band of its figures")
    built.add_argument("cases", nargs="+")
    built.add_argument("--jobs", type=int, default=os.cpu_count())
    built.add_argument("--folder", default="build/sizer")
    whole = commands.add_parser(
        "signoff", help="a whole signoff run on each case's copy, for the shipping choice")
    whole.add_argument("cases", nargs="+")
    whole.add_argument("--folder", default="build/sizer")
    show = commands.add_parser("front", help="the front of the recorded cases")
    show.add_argument("--cases", default=CASES)
    show.add_argument("--plot", default=None, help="also draw the cases into this PNG file")
    for sub in (found, copies):
        sub.add_argument("--jobs", type=int, default=os.cpu_count())
        sub.add_argument("--folder", default="build/sizer")
    args = parser.parse_args(argv)
    command = "python3 -m purl_tiles.sizer " + " ".join(argv if argv is not None else sys.argv[1:])
    start, cpu = time.time(), _cpu()
    try:
        if args.command == "search":
            if args.trials < 1 or args.batch < 2:
                raise SystemExit("--trials must be 1 or more and --batch 2 or more")
            search.run(args.trials, args.batch, args.seed, args.out, args.folder, command,
                       args.jobs)
        elif args.command == "copies":
            row_list, stats = rows.load()
            corners = args.corners.split(",") if args.corners else None
            for path in args.cases:
                case = cases.read(path)
                by_corner = evaluate.copies(case["point"], args.copies, args.seed,
                                            f"{args.folder}/copies_{Path(path).stem}", args.jobs,
                                            row_list, stats, corners)
                passed, summary, reasons = evaluate.judge_copies(row_list, stats, by_corner)
                passed = passed and len(by_corner) == len(evaluate.TIER3_CORNERS)
                name = args.record or "tier3"
                case[name] = {"copies": args.copies, "seed": args.seed, "passed": passed,
                              "corners": list(by_corner), "reasons": reasons, "rows": summary}
                leak = evaluate.leakage_mean(by_corner)
                if leak is not None:
                    case[name]["leak_ratio_q1_mean_tt"] = leak
                if name == "tier3" and case["tier"] >= 2:
                    case["tier"] = 3 if passed else 2
                    if not passed:
                        case["refused"] = "tier 3: " + "; ".join(reasons)
                case["point"] = case["point"].as_dict()
                cases.write(path, case, command)
                print(f"{path}: tier 3 {'passed' if passed else 'refused'}"
                      + "".join(f"\n  {reason}" for reason in reasons))
        elif args.command == "extract":
            for path in args.cases:
                case = cases.read(path)
                folder = extract.prepare(case["point"], f"{args.folder}/extract_{Path(path).stem}")
                output = extract.simulate(folder, ["bitcell", "write_read"], jobs=args.jobs)
                found = extract.printed(output)
                write_read = found.get("write_read", {})
                if sorted(write_read) != sorted(batch.CORNERS) or "ss" not in found.get("bitcell", {}):
                    raise extract.ExtractError(f"{path}: signoff sim printed no figures at "
                                               f"some corner:\n{output[-3000:]}")
                margins = {corner: figures["margin_mv"] for corner, figures in write_read.items()}
                passed = all(value >= 100.0 for value in margins.values())
                case["tier4"] = {
                    "passed": passed, "write_read_margin_mv": margins,
                    "write_recovery_ns": write_read["ss"]["write_recovery_ns"],
                    "extracted": found["bitcell"],
                    "guard_band": extract.guard_band(case["nominal"], found["bitcell"])}
                if case["tier"] >= 3:
                    case["tier"] = 4 if passed else 3
                    if not passed:
                        case["refused"] = f"tier 4: write_read_16x2 margins {margins}"
                case["point"] = case["point"].as_dict()
                cases.write(path, case, command)
                print(f"{path}: tier 4 {'passed' if passed else 'refused'}, margins {margins}")
        elif args.command == "signoff":
            for path in args.cases:
                case = cases.read(path)
                folder = Path(args.folder) / f"extract_{Path(path).stem}"
                if not (folder / "build").is_dir():
                    folder = extract.prepare(case["point"], folder)
                subprocess.run(["signoff", "run", extract.CONFIG], cwd=folder,
                               capture_output=True, text=True)
                case["signoff"] = extract.outcome(folder)
                case["point"] = case["point"].as_dict()
                cases.write(path, case, command)
                print(f"{path}: {case['signoff']}")
        elif args.command == "front":
            found = cases.read_all(args.cases)
            print(front.table(found))
            if args.plot:
                shipped = space.area_um2(space.from_sizing(
                    build.read_sizings()["bitcell_5t"]))
                front.plot(found, args.plot, command, shipped)
    except (batch.BatchError, cases.CaseError, rows.RowError, evaluate.EvaluateError,
            extract.ExtractError, OSError) as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print(f"{args.command}: {time.time() - start:.0f} s wall, {_cpu() - cpu:.0f} s CPU",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
