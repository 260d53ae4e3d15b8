# ============================================================================
# casework.py  --  shared runner of the known-answer test scripts
# ============================================================================
import pathlib

MISSES = pathlib.Path(__file__).resolve().parent / "cases" / "known_misses"


def raises(call, error_type, *words):
    """A reason for failing unless call raises error_type with every word in its message."""
    try:
        call()
    except error_type as error:
        missing = [word for word in words if word not in str(error)]
        return f"message '{error}' lacks {missing}" if missing else None
    return f"no {error_type.__name__}"


def run(cases):
    """Runs (name, case) pairs, where a case returns None or the reason it failed.

    A case named in tests/cases/known_misses is reported and not counted as a
    failure. Returns the exit code.
    """
    misses = {line.strip() for line in MISSES.read_text().splitlines()} if MISSES.is_file() else set()
    passed = failed = missed = 0
    for name, case in cases:
        try:
            reason = case()
        except Exception as error:  # a case that crashes fails, and the rest still run
            reason = f"{type(error).__name__}: {error}"
        if reason is None:
            passed += 1
            print(f"PASS {name}")
        elif name in misses:
            missed += 1
            print(f"MISS {name} (listed in tests/cases/known_misses): {reason}")
        else:
            failed += 1
            print(f"FAIL {name}: {reason}")
    print(f"known misses: {missed}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
