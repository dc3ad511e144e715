"""edgetherm_hvgen command line.

    python -m edgetherm_hvgen gds     [--build build] [--rules FILE] [CELL ...]   GDS, CDL, site LEF and cell LEF
    python -m edgetherm_hvgen lib     [--build build] --corner NAME [CELL ...]    Liberty of one corner
    python -m edgetherm_hvgen verilog [--build build] --corner NAME [CELL ...]    Verilog, delays from that Liberty
    python -m edgetherm_hvgen datasheets [--build build] [--out DIR] [CELL ...]   datasheets, pictures and index
    python -m edgetherm_hvgen cells                                                 the cell names, one a line
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import LIBRARY, full_name
from .cells import registry
from .rules import RuleError, load
from .libread import LibertyError, read
from .write.cdl import cdl_text
from .write.datasheet import Sources, write_all as write_datasheets
from .write.lef import SITE, cell_lef, site_lef
from .write.liberty import liberty_text
from .write.verilog import write_all


def cmd_gds(args) -> int:
    r = load(args.rules)
    reg = registry()
    names = args.cells or sorted(reg)
    build = Path(args.build)
    (build / "gds").mkdir(parents=True, exist_ok=True)
    (build / "cdl").mkdir(parents=True, exist_ok=True)
    (build / "lef").mkdir(parents=True, exist_ok=True)
    (build / "lef" / f"{SITE}.lef").write_text(site_lef(r))
    for name in names:
        if name not in reg:
            print(f"edgetherm_hvgen: no cell {name!r}", file=sys.stderr)
            return 2
        circ, draw = reg[name]
        c = draw(r, name)
        c.write(str(build / "gds" / f"{full_name(name)}.gds"))
        src = f"edgetherm_hvgen/cells/{draw.__module__.rsplit('.', 1)[-1]}.py"
        (build / "cdl" / f"{full_name(name)}.cdl").write_text(cdl_text(r, circ, src))
        gds = build / "gds" / f"{full_name(name)}.gds"
        cell_lef(circ, gds, build / "lef" / f"{full_name(name)}.lef", build / "work" / "lef", r)
    return 0


def _circuits(names: list[str]) -> list:
    reg = registry()
    unknown = [n for n in names if n not in reg]
    if unknown:
        raise KeyError(f"no cell {', '.join(unknown)}")
    return [reg[n][0] for n in (names or sorted(reg))]


def lib_path(build: Path, corner: str) -> Path:
    return build / "lib" / f"{LIBRARY}__{corner}.lib"


def cmd_lib(args) -> int:
    build = Path(args.build)
    text = liberty_text(args.corner, _circuits(args.cells), build / "char", build / "lef")
    out = Path(args.out) / lib_path(build, args.corner).name if args.out else lib_path(build, args.corner)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"edgetherm_hvgen: wrote {out}")
    return 0


def cmd_verilog(args) -> int:
    build = Path(args.build)
    lib = lib_path(build, args.corner)
    for p in write_all(_circuits(args.cells), read(lib), lib.name, build / "verilog"):
        print(f"edgetherm_hvgen: wrote {p}")
    return 0


def cmd_datasheets(args) -> int:
    build = Path(args.build)
    reg = registry()
    names = args.cells or sorted(reg)
    out = Path(args.out) if args.out else build / "datasheets"
    paths = write_datasheets(names, {n: reg[n][0] for n in reg}, Sources(build), load(), out)
    print(f"edgetherm_hvgen: wrote {len(paths)} files into {out}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="edgetherm_hvgen")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gds")
    g.add_argument("--build", default="build")
    g.add_argument("--rules", default=None)
    g.add_argument("cells", nargs="*")
    for cmd in ("lib", "verilog"):
        v = sub.add_parser(cmd)
        v.add_argument("--build", default="build")
        v.add_argument("--corner", required=True)
        v.add_argument("cells", nargs="*")
        if cmd == "lib":
            v.add_argument("--out", default=None, help="folder of the Liberty, build/lib unless given")
    d = sub.add_parser("datasheets")
    d.add_argument("--build", default="build")
    d.add_argument("--out", default=None, help="folder of the sheets, build/datasheets unless given")
    d.add_argument("cells", nargs="*")
    sub.add_parser("cells")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "gds":
            return cmd_gds(args)
        if args.cmd == "lib":
            return cmd_lib(args)
        if args.cmd == "verilog":
            return cmd_verilog(args)
        if args.cmd == "datasheets":
            return cmd_datasheets(args)
        for n in sorted(registry()):
            print(n)
        return 0
    except (RuleError, LibertyError, KeyError, ValueError, OSError, RuntimeError) as e:
        print(f"edgetherm_hvgen: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
