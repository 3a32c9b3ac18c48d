"""One line for what is expected to go wrong: bad input (an unknown cell or corner, a width
off the grid), a missing tool or kit, a failed run. Installed as the exception hook of
every `python -m apscan...` command (apscan/__init__.py): such an error, uncaught, prints
`error: <message>` and exits 1, never a traceback; other exceptions (programming errors)
keep theirs. APSCAN_TRACEBACK=1 shows the traceback of every error."""
from __future__ import annotations

import os
import sys

EXPECTED = (RuntimeError, ValueError, OSError)  # the library's errors, files that are not there


def _hook(kind, err, tb, default=sys.excepthook):
    if issubclass(kind, KeyboardInterrupt):
        print("error: interrupted", file=sys.stderr)
    elif issubclass(kind, EXPECTED) and not os.environ.get("APSCAN_TRACEBACK"):
        print(f"error: {err or kind.__name__}", file=sys.stderr)
    else:
        default(kind, err, tb)


def install() -> None:
    if sys.excepthook is sys.__excepthook__:
        sys.excepthook = _hook
