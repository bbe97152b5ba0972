"""Command line: python -m kawa cells [CELL ...] | cases [CASE ...] | liberty | verilog | views."""

import argparse
import concurrent.futures
import os
import shutil
import sys
import time
import tomllib
from pathlib import Path

from . import cell, rules


LIBRARY = "kawa_carry.toml"
CASES = "kawa_cases.toml"


def cell_names(root, configuration=LIBRARY, folder=None):
    """The cells that a sign-off configuration lists: the library's, or the generator's cases."""
    path = root / "signoff" / configuration
    try:
        names = tomllib.loads(path.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SystemExit(f"{path.name}: no list of cells ({error})")
    missing = [name for name in names if not ((folder or root / "cells" / name) / f"{name}.cdl").is_file()]
    if missing:
        raise SystemExit(f"{path.name} names cells without a schematic: {', '.join(missing)}")
    return names


def build_cell(task):
    """One cell in a worker of the pool: task is (root, name, out, folder). Returns the build report and
    the wall seconds that the build took, which are printed only."""
    root, name, out, folder = task
    started = time.monotonic()
    report = cell.build(root, name, out, rules.load(), folder)
    return report, time.monotonic() - started


def cells(root, names, out, jobs, folder=None):
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(build_cell, (root, name, out, folder)): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                report, seconds = future.result()
            except Exception as error:  # every failure is reported, and the command fails
                failed.append(name)
                print(f"{name}: FAILED: {error}", file=sys.stderr)
                continue
            print(f"{name}: {report['sites']} sites, placer {report['place_rlimit_used']} of "
                  f"{report['place_rlimit_limit']} rlimit, router {report['route_rounds']} rounds, "
                  f"most {report['route_most_deterministic_s']:.2f} of {report['route_limit_deterministic_s']} s per net, "
                  f"joint {report['route_joint_deterministic_s']:.2f} s, built in {seconds:.1f} s")
    return failed


def views(root, out):
    """Copy the built views onto the committed ones: LEF and Verilog of each cell, Liberty of each corner."""
    from .char import driver, spice
    copies = []
    for name in cell_names(root):
        copies.append((out / "lef" / f"{name}.lef", root / "cells" / name / f"{name}.lef"))
        copies.append((out / "verilog" / f"{name}.v", root / "cells" / name / f"{name}.v"))
    for corner in spice.CORNERS:
        library = f"{driver.LIBRARY}_{corner}.lib"
        copies.append((out / "lib" / library, root / "lib" / library))
    missing = [str(built.relative_to(root)) for built, _ in copies if not built.is_file()]
    if missing:
        raise SystemExit(f"views: not built yet: {', '.join(missing)}; run make cells liberty verilog first")
    for built, committed in copies:
        committed.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(built, committed)


def liberty(root, out, jobs):
    from .char import driver, spice
    from .char.library import LibraryError
    from .char.runs import CharError
    try:
        written = driver.characterise(root, cell_names(root), list(spice.CORNERS), out, jobs)
    except (CharError, LibraryError, spice.SpiceError) as error:
        print(f"liberty: FAILED: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(root)}")
    return 0


def verilog(root, out):
    from .char import driver
    from .char.verilog import VerilogError, write
    try:
        written = write(root, cell_names(root), out, driver.LIBRARY)
    except VerilogError as error:
        print(f"verilog: FAILED: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(root)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kawa")
    parser.add_argument("command", choices=("cells", "cases", "liberty", "verilog", "views"))
    parser.add_argument("names", nargs="*")
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_intermixed_args(argv)
    root = Path.cwd()
    out = root / args.out
    if args.command == "views":
        views(root, out)
        return 0
    if args.command == "liberty":
        return liberty(root, out, args.jobs)
    if args.command == "verilog":
        return verilog(root, out)
    if args.command == "cases":
        folder = root / "tests" / "cases"
        names = args.names or cell_names(root, CASES, folder)
        failed = cells(root, names, out / "cases", args.jobs, folder)
        return 1 if failed else 0
    names = args.names or cell_names(root)
    failed = cells(root, names, out, args.jobs)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
