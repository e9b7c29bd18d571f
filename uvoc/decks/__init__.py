import hashlib
import os
import re
import subprocess
from functools import lru_cache

from .. import kit, templates

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
CHARACTERISATION_OPTIONS = "method=gear trtol=0.15 chgtol=1e-16"

# ring and Monte Carlo decks: trapezoidal with bypass, held against a 0.5 ps step by tests/test_sample_step.py
SAMPLE_OPTIONS = "method=trap trtol=3 chgtol=1e-16 bypass=1"
SAMPLE_MAX_STEP_NS = 0.010

_environment = templates.environment(os.path.dirname(__file__), {"si": lambda value: f"{value:.6e}"})
_environment.globals["characterisation_options"] = CHARACTERISATION_OPTIONS


class SimulationError(Exception):
    pass


def render(template, **context):
    return _environment.get_template(template).render(**context)


def stage_deck(title, options=CHARACTERISATION_OPTIONS, seed=None, usage=False, **context):
    """The one stage deck of characterisation, the documents' bench and Monte Carlo; a seed draws
    the mismatch of a Monte Carlo sample and usage prints ngspice's time at the end."""
    return render("stage.sp.j2", title=title, options=options, seed=seed, usage=usage, **context)


CHARACTERISATION_TEMPLATES = ("common.j2", "dc.sp.j2", "stage.sp.j2")


def template_digest():
    """Hash of the characterisation templates, for results that are not keyed by a rendered deck."""
    digest = hashlib.sha256()
    folder = os.path.dirname(__file__)
    for name in sorted(os.listdir(folder)):
        if name in CHARACTERISATION_TEMPLATES:
            with open(os.path.join(folder, name), "rb") as handle:
                digest.update(name.encode() + b"\0" + handle.read())
    return digest.hexdigest()


def device_models(subckts):
    return frozenset(device.model for subckt in subckts for device in subckt.devices)


def model_lines(section, subckts=()):
    """The .param and continuous-model lines of one section of the combined library, and the
    corner-file lines of any special FET that the subcircuits use.

    The legacy discrete models of the section (RF devices, SONOS, vpp capacitors) take about
    ten seconds to load, so only the files of the special FETs in use are added.
    """
    return _model_lines(kit.combined_models(), section, device_models(subckts))


def models_digest(section, subckts=()):
    return _models_digest(kit.combined_models(), section, device_models(subckts))


_INCLUDE = re.compile(r"^\.include\s+[\"']?([^\"'\s]+)", re.I)
_DEFINED = re.compile(r"^\.(?:subckt|model)\s+(\S+)", re.I | re.M)


def _defined(text):
    return {re.sub(r"\.\d+$", "", name).lower() for name in _DEFINED.findall(text)}


def _read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise kit.KitError(f"cannot read {what}: {error}") from None


@lru_cache(maxsize=None)
def _section(path, section):
    """(.param and continuous lines, continuous model names, corner-file paths) of a section."""
    base = os.path.dirname(path)
    text = _read(path, "the combined model library")
    match = re.search(rf"^\.lib {re.escape(section)}\s*$(.*?)^\.endl {re.escape(section)}\s*$", text, re.M | re.S)
    if not match:
        raise kit.KitError(f"model section '{section}' not in {path}")
    lines, names, corners = [], set(), []
    for line in match.group(1).splitlines():
        stripped = line.strip()
        if stripped.startswith(".param"):
            lines.append(stripped)
        elif stripped.startswith(".include"):
            target = stripped.split(None, 1)[1].strip("\"'")
            if target.startswith("continuous/"):
                lines.append(f".include {os.path.join(base, target)}")
                names |= _defined(_read(os.path.join(base, target), "a continuous model file"))
            elif target.startswith("corners/"):
                corners.append(os.path.join(base, target))
    if not any("models_fet" in line for line in lines):
        raise kit.KitError(f"model section '{section}' has no continuous FET models")
    return tuple(lines), frozenset(names), tuple(corners)


def _special_files(corner, model):
    """Absolute paths of the files that a corner file includes for one device model."""
    found = []
    lower = model.lower()
    for line in _read(corner, f"the corner file for {model}").splitlines():
        match = _INCLUDE.match(line.strip())
        if not match:
            continue
        name = os.path.basename(match.group(1)).lower()
        if name.startswith(lower + "__") or name.startswith(lower + "."):
            found.append(os.path.abspath(os.path.join(os.path.dirname(corner), match.group(1))))
    return found


@lru_cache(maxsize=None)
def _model_lines(path, section, models):
    lines, continuous, corners = _section(path, section)
    extra = []
    for model in sorted(models, key=str.lower):
        lower = model.lower()
        if lower in continuous:
            continue
        files = [name for corner in corners for name in _special_files(corner, model)]
        defined = set().union(*(_defined(_read(file, f"the model of {model}")) for file in files))
        if lower not in defined:
            raise kit.KitError(f"model {model}: model section '{section}' has neither a continuous "
                               f"nor a corner model for it")
        extra += [f".include {file}" for file in files if f".include {file}" not in extra]
    return lines + tuple(extra)


@lru_cache(maxsize=None)
def _models_digest(path, section, models):
    digest = hashlib.sha256()
    for line in _model_lines(path, section, models):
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
USAGE_PARTS = {"setup": ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time"),
               "transient": ("Transient analysis time",)}


def read_usage(output):
    """CPU seconds of setup and transient from the lines of 'rusage all'; a part with no line is left out."""
    found = {}
    for part, labels in USAGE_PARTS.items():
        for label in labels:
            match = re.search(rf"^{re.escape(label)}\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*$", output, re.M)
            if match:
                found[part] = found.get(part, 0.0) + float(match.group(1))
    return found


def run(folder, deck, name="deck.sp", usage=None):
    """Run one deck in batch mode in its own folder; return the name = value results. A usage dict
    gathers the setup and transient seconds of decks that print them."""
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
    if usage is not None:
        for part, seconds in read_usage(result.stdout).items():
            usage[part] = usage.get(part, 0.0) + seconds
    values = {}
    for line in result.stdout.splitlines():
        match = _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
