# ============================================================================
# crossings_table.py: the block tables of doc/crossings.rst from make crossings
# ============================================================================
# Reads build/crossings/results.txt (or the file given) and prints one
# reStructuredText table a block, in the order the blocks first appear. The
# tables between the heading and the notes of doc/crossings.rst are this
# script's output; the rest of that page is written by hand.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def read_results(path):
    """(header, rows): rows are (corner, block, bench, verdict, figures)."""
    if not path.exists():
        raise ValueError(f"no results file: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# make crossings on "):
        raise ValueError(f"{path}: no '# make crossings on' header")
    rows = []
    for line in lines[1:]:
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}: unparsed line: {line}")
        corner, block, bench, verdict = words[:4]
        rows.append((corner, block, bench, verdict, " ".join(words[4:])))
    if not rows:
        raise ValueError(f"{path}: no results")
    return lines[0], rows


def table(rows):
    width = [max(len(r[i]) for r in rows) for i in range(3)]
    width = [max(width[0], len("Corner")), max(width[1], len("Verdict")),
             max(width[2], len("Figures"))]
    rule = "  ".join("=" * w for w in width)
    out = [rule, "  ".join(t.ljust(w) for t, w in zip(("Corner", "Verdict", "Figures"),
                                                        width)).rstrip(), rule]
    out += ["  ".join(t.ljust(w) for t, w in zip(r, width)).rstrip() for r in rows]
    out.append(rule)
    return out


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "crossings" / "results.txt"
    try:
        header, rows = read_results(path)
    except ValueError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    blocks = []
    for corner, block, bench, verdict, figures in rows:
        if (block, bench) not in blocks:
            blocks.append((block, bench))
    print(f".. {header.lstrip('# ')}")
    for block, bench in blocks:
        title = f"{block} ({bench})"
        print()
        print(title)
        print("=" * len(title))
        print()
        print("\n".join(table([(c, v, f) for c, b, n, v, f in rows if (b, n) == (block, bench)])))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
