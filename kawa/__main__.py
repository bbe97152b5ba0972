"""Command line: python -m kawa cells [CELL ...] | views."""

import argparse
import concurrent.futures
import os
import shutil
import sys
import tomllib
from pathlib import Path

from . import cell, rules


def cell_names(root):
    """The library's cells, as the sign-off configuration lists them."""
    path = root / "signoff" / "kawa_carry.toml"
    try:
        names = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"{path.name}: no list of library cells ({error})")
    missing = [name for name in names if not (root / "cells" / name / f"{name}.cdl").is_file()]
    if missing:
        raise SystemExit(f"{path.name} names cells without a schematic: {', '.join(missing)}")
    return names


def one(args):
    root, name, out = args
    return cell.build(root, name, out, rules.load())


def cells(root, names, out, jobs):
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, (root, name, out)): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                report = future.result()
            except Exception as error:  # every failure is reported, and the command fails
                failed.append(name)
                print(f"{name}: FAILED: {error}", file=sys.stderr)
                continue
            print(f"{name}: {report['sites']} sites, placer {report['place_rlimit_used']} of "
                  f"{report['place_rlimit_limit']} rlimit, router {report['route_rounds']} rounds, "
                  f"most {report['route_most_deterministic_s']:.2f} of {report['route_limit_deterministic_s']} s per net")
    return failed


def views(root, out):
    """Copy the built views onto the committed ones."""
    for name in cell_names(root):
        built = out / "lef" / f"{name}.lef"
        if not built.is_file():
            raise SystemExit(f"{name}: no built LEF; run make cells first")
        shutil.copyfile(built, root / "cells" / name / f"{name}.lef")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kawa")
    parser.add_argument("command", choices=("cells", "views"))
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_intermixed_args(argv)
    root = Path.cwd()
    out = root / args.out
    if args.command == "views":
        views(root, out)
        return 0
    names = args.names or cell_names(root)
    failed = cells(root, names, out, args.jobs)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
