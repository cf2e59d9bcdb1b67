# Test tally

passed = 0
failed = 0


def check(name, condition, detail=""):
    """Count one check and print its result."""
    global passed, failed
    if condition:
        passed += 1
        print(f"pass {name}", flush=True)
    else:
        failed += 1
        print(f"FAIL {name} {detail}", flush=True)
    return bool(condition)


def finish():
    """Print the tally and return the exit status."""
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
