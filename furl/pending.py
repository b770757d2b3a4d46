# ----------------------------------------------------------------------------
# pending.py    reader for the list of open items
# ----------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "signoff" / "pending"

KINDS = ("row", "cell", "view", "study", "fault", "bench", "doc", "test")
RELEASE_NAME = re.compile(r"[A-Za-z0-9_./-]+")
MINIMUM_WORDS = 3


class PendingError(ValueError):
    def __init__(self, errors):
        self.errors = list(errors)
        super().__init__("\n".join(self.errors))


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int
    kind: str = ""
    name: str = ""

    @property
    def release(self):
        return bool(self.kind)


# ============================================================================
# Keys
# ============================================================================

def release_key(key):
    """(kind, name) of a release:KIND:NAME key, or an error message."""
    parts = key.split(":", 2) + ["", ""]
    kind, name = parts[1], parts[2]
    if not kind:
        return None, f"{key} needs a kind and a name (release:KIND:NAME)"
    if kind not in KINDS:
        return None, f"{key} has the unknown kind '{kind}' (one of {', '.join(KINDS)})"
    if not name:
        return None, f"{key} needs a name after its kind (release:KIND:NAME)"
    if not RELEASE_NAME.fullmatch(name):
        return None, f"{key} has the name '{name}', which may hold only letters, digits and _ . - /"
    return (kind, name), None


def signoff_key(key):
    """None for a NAME:CHECK or NAME:CHECK:ITEM key, or an error message."""
    parts = key.split(":", 2)
    if len(parts) < 2 or not all(parts):
        return f"{key} is neither NAME:CHECK[:ITEM] nor release:KIND:NAME"
    return None


# ============================================================================
# Reader
# ============================================================================

def parse(text, source="pending"):
    rows, errors, seen = [], [], {}

    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        where = f"{source}:{number}"
        key, reason = (stripped.split(None, 1) + [""])[:2]
        reason = reason.strip()

        if key in seen:
            errors.append(f"{where}: {key} is listed twice (first on line {seen[key]})")
            continue
        seen[key] = number

        if key == "release" or key.startswith("release:"):
            parsed, message = release_key(key)
            if message:
                errors.append(f"{where}: {message}")
                continue
            if len(reason.split()) < MINIMUM_WORDS:
                errors.append(f"{where}: {key} needs a reason of at least {MINIMUM_WORDS} words, "
                              f"got '{reason}'")
                continue
            rows.append(Row(key, reason, number, *parsed))
            continue

        message = signoff_key(key)
        if message:
            errors.append(f"{where}: {message}")
        elif not reason:
            errors.append(f"{where}: {key} has no reason")
        else:
            rows.append(Row(key, reason, number))

    if errors:
        raise PendingError(errors)
    return rows


def read(path=DEFAULT):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        cause = getattr(error, "strerror", None) or str(error)
        raise PendingError([f"{shown(path)}: list of open items can't be read ({cause})"]) from error
    return parse(text, shown(path))


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


# ============================================================================
# Command line
# ============================================================================

def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 -m furl.pending [FILE]", file=sys.stderr)
        return 2
    path = Path(arguments[0]) if arguments else DEFAULT
    try:
        rows = read(path)
    except PendingError as error:
        for message in error.errors:
            print(f"error: {message}", file=sys.stderr)
        return 1

    release = [row for row in rows if row.release]
    width = max((len(row.key) for row in release), default=0) + 3
    for row in release:
        print(f"{row.key:<{width}}{row.reason}")
    print(f"{shown(path)}: {len(release)} release and {len(rows) - len(release)} signoff rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
