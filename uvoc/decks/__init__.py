import hashlib
import os
import re
import subprocess
from functools import lru_cache

from .. import kit, templates

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

_environment = templates.environment(os.path.dirname(__file__), {"si": lambda value: f"{value:.6e}"})


class SimulationError(Exception):
    pass


def render(template, **context):
    return _environment.get_template(template).render(**context)


def template_digest():
    """Hash of every deck template, for results that are not keyed by a rendered deck."""
    digest = hashlib.sha256()
    folder = os.path.dirname(__file__)
    for name in sorted(os.listdir(folder)):
        if name.endswith(".j2"):
            with open(os.path.join(folder, name), "rb") as handle:
                digest.update(name.encode() + b"\0" + handle.read())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def model_lines(section):
    """The .param and continuous-model lines of one section of the combined library.

    The legacy discrete models of the section (RF devices, SONOS, vpp capacitors) take
    about ten seconds to load and are used by no standard cell, so they are left out.
    """
    path = kit.combined_models()
    base = os.path.dirname(path)
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.lib {re.escape(section)}\s*$(.*?)^\.endl {re.escape(section)}\s*$", text, re.M | re.S)
    if not match:
        raise kit.KitError(f"model section '{section}' not in {path}")
    lines = []
    for line in match.group(1).splitlines():
        stripped = line.strip()
        if stripped.startswith(".param"):
            lines.append(stripped)
        elif stripped.startswith(".include"):
            target = stripped.split(None, 1)[1].strip("\"'")
            if target.startswith("continuous/"):
                lines.append(f".include {os.path.join(base, target)}")
    if not any("models_fet" in line for line in lines):
        raise kit.KitError(f"model section '{section}' has no continuous FET models")
    return tuple(lines)


@lru_cache(maxsize=None)
def models_digest(section):
    digest = hashlib.sha256()
    for line in model_lines(section):
        digest.update(line.encode() + b"\n")
        if line.startswith(".include"):
            with open(line.split(None, 1)[1], "rb") as handle:
                digest.update(handle.read())
    return digest.hexdigest()


@lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if not match:
        raise SimulationError("cannot read the ngspice version")
    return match.group(1)


_VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\b")


def run(folder, deck, name="deck.sp"):
    """Run one deck in batch mode in its own folder; return the name = value results."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(folder, name[:-3] + ".out"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = result.stdout + "\n" + result.stderr
    fatal = [line for line in output.splitlines()
             if re.search(r"\b(fatal|Error on line|unknown subckt|could not find)\b", line, re.I)]
    if result.returncode != 0 or fatal:
        detail = fatal[0] if fatal else output.strip().splitlines()[-1:] or ["no output"]
        raise SimulationError(f"ngspice failed in {folder}: {detail if isinstance(detail, str) else detail[0]}")
    values = {}
    for line in result.stdout.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
