import os
import re
import subprocess

SCRIPTS = os.path.dirname(os.path.abspath(__file__))

_WARNING = re.compile(r"^\s*(Warning|Error)\b.*$", re.M)


class StaError(Exception):
    pass


def warnings(text):
    return [match.group(0).strip() for match in _WARNING.finditer(text)]


def run(script, settings, folder, label):
    """OpenSTA's standard output for one run of a script of this folder. A warning or error line, a
    non-zero exit or an end by a signal fails the run; the log is kept in the run folder."""
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, **settings)
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 os.path.join(SCRIPTS, script)],
                                cwd=folder, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StaError("sta (OpenSTA) is not on PATH") from None
    log = os.path.join(folder, f"{label}.log")
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode < 0:
        raise StaError(f"OpenSTA ended by signal {-result.returncode}; see {log}")
    found = warnings(result.stdout + result.stderr)
    if found:
        raise StaError(f"OpenSTA: {found[0]} ({len(found)} warning or error lines); see {log}")
    if result.returncode != 0:
        raise StaError(f"OpenSTA exit {result.returncode}; see {log}")
    return result.stdout
