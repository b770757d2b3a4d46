# ----------------------------------------------------------------------------
# __init__.py    project checks on built layouts
# ----------------------------------------------------------------------------

import sys


def run_cases(name, cases, check, errors):
    """Runs check(case) -> (cell, misses, summary) on every case, a line each.

    Returns 1 when any cell misses or a case cannot be checked, else 0.
    """
    if not cases:
        print(f"{name}: FAIL no test cases found", file=sys.stderr)
        return 1
    failed = 0
    for path in cases:
        try:
            cell, misses, summary = check(path)
        except errors as error:
            print(f"{name}: FAIL {path.name}: {error}")
            failed += 1
            continue
        for miss in misses:
            print(f"{name}: FAIL {cell}: {miss}")
        if misses:
            failed += 1
        else:
            print(f"{name}: ok   {cell}: {summary}")
    print(f"{name}: {len(cases) - failed} of {len(cases)} cells pass")
    return 1 if failed else 0
