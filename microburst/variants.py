# ==============================================================================
# variants.py    table of the lane's stimulus variant runs
# ==============================================================================

import re
import sys
from pathlib import Path

from .lane import VREF_HIGH
from .ngspice import printed_figures

COLUMNS = (
    ("prbs_errors",          "errors",   "{:.0f}"),
    ("resume_errors",        "resume",   "{:.0f}"),
    ("offset_mv",            "offset",   "{:+.2f}"),
    ("vref_shift_mv",        "vref",     "{:+.1f}"),
    ("sampling_margin_ui",   "margin",   "{:.4f}"),
    ("opening_ps",           "opening",  "{:.1f}"),
    ("closing_ps",           "closing",  "{:.1f}"),
    ("centre_offset_ps",     "centre",   "{:+.2f}"),
    ("latch_margin_ps",      "latch",    "{:.1f}"),
    ("model_margin_ui",      "model",    "{:.4f}"),
    ("margin_agreement_pct", "agree %",  "{:.1f}"),
)
REQUIRED = ("prbs_errors", "resume_errors", "sampling_margin_ui", "centre_offset_ps", "margin_agreement_pct")
RUNS = re.compile(rf"^lane: (v\d+(?:_offset)?|{VREF_HIGH}) runs ", re.MULTILINE)


def variant_rows(text, corner):
    """One row a variant run of a lane bench log; a run without a required figure raises ValueError."""
    prefixes = RUNS.findall(text)
    if not prefixes:
        raise ValueError(f"the {corner} log names no variant run")
    found = printed_figures(text)
    rows = []
    for prefix in prefixes:
        row = {"corner": corner, "stimulus": prefix, "offset_mv": 0.0}
        for name, _, _ in COLUMNS:
            if f"{prefix}_{name}" in found:
                row[name] = found[f"{prefix}_{name}"]
        missing = [name for name in REQUIRED if name not in row]
        if missing:
            raise ValueError(f"{corner} {prefix} printed no {', '.join(missing)}")
        rows.append(row)
    return rows


def table(rows):
    heads = ["corner", "stimulus"] + [head for _, head, _ in COLUMNS]
    lines = [heads] + [[row["corner"], row["stimulus"]]
                       + [form.format(row[name]) if name in row else "-" for name, _, form in COLUMNS]
                       for row in rows]
    widths = [max(len(line[column]) for line in lines) for column in range(len(heads))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in lines)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if not arguments or len(arguments) % 2:
        print("usage: python3 -m microburst.variants CORNER LOG [CORNER LOG ...]", file=sys.stderr)
        return 2
    rows = []
    try:
        for corner, log in zip(arguments[::2], arguments[1::2]):
            rows += variant_rows(Path(log).read_text(), corner)
    except (OSError, ValueError) as failure:
        print(f"variants: {failure}", file=sys.stderr)
        return 1
    print(table(rows))
    failed = [f"{row['corner']} {row['stimulus']}" for row in rows if row["prbs_errors"] or row["resume_errors"]]
    if failed:
        print(f"variants: bit errors in {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
