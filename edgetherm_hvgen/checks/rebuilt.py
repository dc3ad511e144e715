"""Rebuilt file check.

    python -m edgetherm_hvgen.checks.rebuilt COMMITTED BUILT

Compares a committed folder of generated files, such as doc/datasheets, with the same folder built afresh,
such as build/datasheets. Every file must be in both and hold the same bytes, so a changed, missing or extra
file fails and is named. The writers give the same bytes from the same inputs, KLayout's PNGs among them,
so pictures are compared by their bytes too. A differing picture is also read with KLayout, and the check
says whether its pixels differ.
"""
from __future__ import annotations

import sys
from pathlib import Path


class RebuiltError(ValueError):
    pass


def first_difference(a: bytes, b: bytes) -> str:
    """Where two texts part, as a line number and both lines, or the first byte of two binaries."""
    try:
        left, right = a.decode().splitlines(), b.decode().splitlines()
    except UnicodeDecodeError:
        k = next((k for k, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
        return f"from byte {k} ({len(a)} and {len(b)} bytes)"
    for k, (x, y) in enumerate(zip(left, right), 1):
        if x != y:
            return f"at line {k}: committed {x!r}, built {y!r}"
    return f"in length ({len(left)} and {len(right)} lines)"


def pixels_differ(a: Path, b: Path) -> bool:
    import klayout.lay as lay
    return lay.PixelBuffer.read_png(str(a)) != lay.PixelBuffer.read_png(str(b))


def compare(committed: Path, built: Path) -> tuple[list[str], list[str]]:
    """Lines of the files that match, and of those that fail."""
    for folder in (committed, built):
        if not folder.is_dir():
            raise RebuiltError(f"{folder}: no such folder")
    have = {p.name for p in committed.iterdir() if p.is_file()}
    made = {p.name for p in built.iterdir() if p.is_file()}
    if not made:
        raise RebuiltError(f"{built}: no file was built")
    ok, fails = [], []
    for name in sorted(have | made):
        a, b = committed / name, built / name
        if name not in made:
            fails.append(f"{a} is committed but was not built")
        elif name not in have:
            fails.append(f"{b} was built but is not committed; make views copies it")
        elif a.read_bytes() != b.read_bytes():
            where = first_difference(a.read_bytes(), b.read_bytes())
            if name.endswith(".png"):
                where += ", and its pixels " + ("differ" if pixels_differ(a, b) else "are the same")
            fails.append(f"{a} differs from {b} {where}")
        else:
            ok.append(f"{a} is the same as {b}")
    return ok, fails


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        ok, fails = compare(Path(args[0]), Path(args[1]))
    except RebuiltError as e:
        print(f"rebuilt: cannot run: {e}", file=sys.stderr)
        return 2
    for line in ok:
        print(f"rebuilt: {line}")
    for line in fails:
        print(f"rebuilt: FAIL {line}")
    print(f"rebuilt: {args[0]} against {args[1]}, {len(ok) + len(fails)} files, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
