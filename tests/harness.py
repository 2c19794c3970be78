"""Run the test_ functions of a module without pytest, which the machine does not have."""

import sys
import tempfile
from pathlib import Path


def raises(error, function, *arguments):
    """Fail unless the call raises the given error."""
    try:
        function(*arguments)
    except error:
        return
    raise AssertionError(f"{function.__name__} accepted {arguments}")


def run(namespace):
    failures = 0
    for name, test in sorted(namespace.items()):
        if not name.startswith("test_") or not callable(test):
            continue
        try:
            if "tmp_path" in test.__code__.co_varnames[: test.__code__.co_argcount]:
                with tempfile.TemporaryDirectory() as folder:
                    test(Path(folder))
            else:
                test()
            print(f"pass {name}")
        except AssertionError as error:
            failures += 1
            print(f"FAIL {name}: {error}")
    sys.exit(1 if failures else 0)
