"""Running the machine's tools: one environment, one message for a missing tool, and one
guard per process for a run that never ends.

Every external program (ngspice, klayout, the kit's run_drc.py / run_lvs.py, kpex, xschem,
iverilog, sta, openroad) is started through `run`. No verdict rests on wall-clock time:
runs are bounded by their own counts (simulation steps, iterations); HUNG_S only turns a
process that never ends into an error naming the command.
"""
from __future__ import annotations

import os
import shlex
import shutil
import subprocess
from pathlib import Path

from . import kit

REPO = Path(__file__).resolve().parents[1]
# tools that keep state in ~ (xschem's ~/.xschem, KLayout's ~/.klayout) get a HOME inside
# the clone: nothing is read from or written to the user's HOME
TOOL_HOME = REPO / "build" / "cache" / "home"
HUNG_S = 3600  # the one guard per process: far beyond any one run of the flow (the longest, a
# kit DRC of a whole abutment batch or the block's detailed route, take minutes), short enough
# that a run that never ends fails CI with its command named instead of outlasting it


class ToolError(RuntimeError):
    """A tool is missing, hung, or could not be started."""


def env(extra: dict[str, str] | None = None, kit_env: bool = True) -> dict[str, str]:
    """Environment for every tool: HOME and KLayout's home inside the clone; for the kit's
    tools (kit_env) also PDK forced to the kit and PDK_ROOT checked."""
    out = dict(os.environ)
    if kit_env:
        out["PDK_ROOT"] = str(kit.pdk_root().parent)
        out["PDK"] = kit.PDK
    out["HOME"] = str(TOOL_HOME)
    out["KLAYOUT_HOME"] = str(TOOL_HOME / ".klayout")
    TOOL_HOME.mkdir(parents=True, exist_ok=True)
    return out | (extra or {})


def require(tool: str) -> str:
    """The path of a tool on PATH (or given by path), or a one-line error naming it."""
    found = shutil.which(tool)
    if not found:
        raise ToolError(f"tool '{tool}' not found on PATH")
    return found


def run(cmd: list[str], *, cwd: Path | None = None, env_extra: dict[str, str] | None = None,
        log: Path | None = None, stdout=None, kit_env: bool = True) -> subprocess.CompletedProcess:
    """Run cmd to its end (text output captured, or sent to `stdout` if given); its output
    also goes to `log`. Missing tool or a hung run: ToolError naming the command. kit_env:
    see env (False for tools that need no kit, such as git)."""
    require(str(cmd[0]))
    kw = {"stdout": stdout, "stderr": subprocess.STDOUT} if stdout is not None else {"capture_output": True}
    try:
        proc = subprocess.run([str(c) for c in cmd], cwd=cwd, env=env(env_extra, kit_env), text=True,
                              stdin=subprocess.DEVNULL, timeout=HUNG_S, **kw)
    except subprocess.TimeoutExpired:
        raise ToolError(f"hung: `{shlex.join(map(str, cmd))}` had not ended after {HUNG_S} s") from None
    if log is not None:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text((proc.stdout or "") + (proc.stderr or ""))
    return proc
