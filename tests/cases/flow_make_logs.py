# ==============================================================================
# flow_make_logs.py    ends of a flow run's step logs
# ==============================================================================
# Run from the project's root on a finished flow work folder:
#   python3 tests/cases/flow_make_logs.py build/signoff/flow/spec/flow/tt/orfs

import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "flow_logs"
STAGE = Path("logs") / "asap7" / "rx_logic" / "base"
LINES = 3


def main():
    if len(sys.argv) != 2:
        print("usage: flow_make_logs.py WORK", file=sys.stderr)
        return 2
    logs = sorted((Path(sys.argv[1]) / STAGE).glob("*.log"))
    if not logs:
        print(f"flow_make_logs: no step logs under {sys.argv[1]}", file=sys.stderr)
        return 1

    # The flow prints a table of step times after some of its logs' last
    # line, so the excerpt runs up to the time line itself
    CASES.mkdir(exist_ok=True)
    for log in logs:
        lines = log.read_text(errors="replace").splitlines()
        ends = [number for number, line in enumerate(lines) if line.startswith("Elapsed time:")]
        end = ends[-1] + 1 if ends else len(lines)
        (CASES / log.name).write_text("\n".join(lines[max(0, end - LINES):end]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
