"""Command line: python -m kawa cells [CELL ...] | cases [CASE ...] | liberty | verilog | views."""

import argparse
import concurrent.futures
import os
import re
import shutil
import sys
import time
import tomllib
from pathlib import Path

from . import cell, place, route, rules
from .template import SITE_WIDTH, Template


LIBRARY = "kawa_carry.toml"
CASES = "kawa_cases.toml"
FAILS = "FAILS_WITH_SPARE_SITES"
STATUS = re.compile(r"\b(INFEASIBLE|UNKNOWN|MODEL_INVALID|FEASIBLE)\b")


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
            print(build_line(name, report, seconds))
    return failed


def build_line(name, report, seconds):
    return (f"{name}: {report['sites']} sites, placer {report['place_rlimit_used']} of "
            f"{report['place_rlimit_limit']} rlimit, router {report['route_rounds']} rounds, "
            f"most {report['route_most_deterministic_s']:.2f} of {report['route_limit_deterministic_s']} s per net, "
            f"joint {report['route_joint_deterministic_s']:.2f} s, built in {seconds:.1f} s")


def narrower_widths(name, values):
    """The spare sites, each below the case's own, at which its source says that the router must fail."""
    if FAILS not in values:
        raise SystemExit(f"{name}.py has no {FAILS}; give the spare sites at which it must fail, () for none")
    spare, listed = values["SPARE_SITES"], values[FAILS]
    if isinstance(spare, bool) or not isinstance(spare, int) or spare < 0:
        raise SystemExit(f"{name}.py: SPARE_SITES must be a whole number, 0 or more, not {spare!r}")
    whole = isinstance(listed, tuple) and all(
        isinstance(sites, int) and not isinstance(sites, bool) and sites >= 0 for sites in listed)
    if not whole:
        raise SystemExit(f"{name}.py: {FAILS} must be a tuple of whole numbers, 0 or more, not {listed!r}")
    if len(set(listed)) != len(listed):
        raise SystemExit(f"{name}.py: {FAILS} names a width twice: {listed!r}")
    wide = [sites for sites in listed if sites >= spare]
    if wide:
        raise SystemExit(f"{name}.py: {FAILS} must be below SPARE_SITES ({spare}), not {wide}")
    return listed


def route_narrower(task):
    """One expected failure in a worker of the pool: the case laid out as its build does it with fewer spare
    sites, but not drawn. Returns (its sites if it routed, else None; the RouteError's message or None;
    wall seconds). Any other exception is a crash and propagates."""
    root, name, folder, spare = task
    started = time.monotonic()
    try:
        placement = cell.layout(root, name, Template(rules.load()), folder, spare)[3]
    except route.RouteError as error:
        return None, str(error), time.monotonic() - started
    return placement.width // SITE_WIDTH, None, time.monotonic() - started


def first_words(name, message):
    """The solver's verdict and the start of a router message: 'INFEASIBLE (no routing exists on the grid)'."""
    text = message.removeprefix(f"{name}: ").split(";")[0]
    words = text.split()
    if len(words) > 8:
        text = " ".join(words[:8]) + " ..."
    status = STATUS.search(message)
    return f"{status.group(1) if status else 'RouteError'} ({text})"


def cases(root, names, out, jobs, folder):
    """Build the generator's cases, and route each at the narrower widths that its source lists, where
    the router must fail. A narrower width that routes fails the command, as does a failed build."""
    narrower = {}
    for name in names:
        try:
            values = cell.source(root, name, folder)
        except cell.SourceError as error:
            raise SystemExit(str(error))
        narrower[name] = narrower_widths(name, values)

    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        builds = {pool.submit(build_cell, (root, name, out, folder)): name for name in names}
        runs = {pool.submit(route_narrower, (root, name, folder, spare)): (name, spare)
                for name in names for spare in narrower[name]}
        for future in concurrent.futures.as_completed([*builds, *runs]):
            if future in builds:
                name = builds[future]
                try:
                    report, seconds = future.result()
                except Exception as error:
                    failed.append(name)
                    print(f"{name}: FAILED: {error}", file=sys.stderr)
                    continue
                print(build_line(name, report, seconds))
                continue

            name, spare = runs[future]
            try:
                sites, message, seconds = future.result()
            except Exception as error:
                failed.append(f"{name} at {spare} spare")
                print(f"{name} with {spare} spare sites: CRASHED: {type(error).__name__}: {error}", file=sys.stderr)
                continue
            if message is None:
                failed.append(f"{name} at {spare} spare")
                print(f"{name} at {sites} sites ({spare} spare): ROUTED in {seconds:.1f} s, but {FAILS} expects a "
                      f"RouteError; its source and its signoff/pending row must change", file=sys.stderr)
                continue
            print(f"{name} with {spare} spare sites: fails as expected, {first_words(name, message)}, "
                  f"in {seconds:.1f} s")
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
        failed = cases(root, names, out / "cases", args.jobs, folder)
        return 1 if failed else 0
    names = args.names or cell_names(root)
    failed = cells(root, names, out, args.jobs)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
