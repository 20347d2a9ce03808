import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|measured|not measured)\b", re.M)


def row_statuses(output):
    """Status of each row that signoff sim printed, by row name."""
    return dict(ROW.findall(output))


def pending_rows(text):
    """Rows under a pending key NAME:spec:ROW."""
    keys = (line.split()[0] for line in text.splitlines() if line.strip())
    return {key.split(":")[2] for key in keys if key.count(":") == 2 and key.split(":")[1] == "spec"}


def blocking(output, pending_text):
    """Rows neither met nor pending. A run that printed no row blocks as a whole."""
    statuses = row_statuses(output)
    if not statuses:
        raise ValueError("signoff sim printed no row")
    pending = pending_rows(pending_text)
    return [f"{name} {status}" for name, status in statuses.items() if status not in ("met", "measured") and name not in pending]


def main(log, pending):
    try:
        blocked = blocking(Path(log).read_text(), Path(pending).read_text())
    except (OSError, ValueError) as error:
        print(f"verdict: {error}", file=sys.stderr)
        return 1
    for row in blocked:
        print(f"verdict: row {row}, not pending", file=sys.stderr)
    return int(bool(blocked))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: verdict.py SIM_LOG PENDING", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
