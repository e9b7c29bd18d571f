import os

from .. import kit, templates

THRESHOLDS = ["input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"]

_environment = templates.environment(os.path.dirname(__file__), {"num": lambda value: f"{float(value):.7g}"})


def short_name(cell):
    return kit.short_name(cell)


def waveform_name(cell, pin, edge):
    return f"{short_name(cell)}_{pin}_{edge}"


def cell_context(plan, timings, capacitance, area, limits, sigma_indices=None):
    """The template's view of one cell; sigma_indices, the slew and load indices of the sigma points, go
    with timings whose groups all carry sigma tables."""
    view = plan.view
    short = short_name(view.name)
    carried = {bool(timing.sigmas) for groups in timings.values() for timing in groups}
    if carried - {bool(sigma_indices)}:
        raise ValueError(f"{view.name}: sigma tables must go with every timing group and the sigma indices, or with "
                         "none")
    inputs = []
    waveforms = []
    for pin in view.logic.inputs:
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        inputs.append({"name": pin, "capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                       "fall_capacitance": fall, "waveform_rise": waveform_name(view.name, pin, "rise"),
                       "waveform_fall": waveform_name(view.name, pin, "fall")})
        for edge in ("rise", "fall"):
            record = plan.waveforms[(pin, edge)]
            waveforms.append({"name": waveform_name(view.name, pin, edge), "slews": [r["slew"] for r in record["rows"]],
                              "rows": [r["times"] for r in record["rows"]]})
    outputs = []
    for output in view.logic.outputs:
        groups = []
        for timing in timings[output]:
            groups.append({"related": timing.related, "sense": timing.sense, "when": timing.when,
                           "sdf_cond": timing.sdf_cond,
                           "tables": {edge: [m.tolist() for m in pair] for edge, pair in timing.tables.items()},
                           "sigmas": {edge: [sigma.delay.tolist(), sigma.transition.tolist()]
                                      for edge, sigma in timing.sigmas.items()}})
        outputs.append({"name": output, "function": view.functions[output], "timings": groups})
    supplies = sorted(view.supplies.items())
    return {
        "name": view.name,
        "area": area,
        "supplies": supplies,
        "power": view.power,
        "ground": view.ground,
        "inputs": inputs,
        "outputs": outputs,
        "limits": limits,
        "slews": plan.slews,
        "loads": plan.loads,
        "levels": plan.levels,
        "template": f"delay_{short}",
        "sigma_template": f"sigma_{short}",
        "sigma_slews": [plan.slews[i] for i in sigma_indices[0]] if sigma_indices else [],
        "sigma_loads": [plan.loads[j] for j in sigma_indices[1]] if sigma_indices else [],
        "waveform_template": f"waveform_{short}",
        "waveforms": waveforms,
    }


def library_context(name, corner, header, supplies):
    voltages = []
    for pin, kind in sorted(supplies.items()):
        voltages.append((pin, corner.vdd if kind in ("primary_power", "nwell") else 0.0))
    return {
        "name": name,
        "corner": corner.name,
        "temp": corner.temp,
        "vdd": corner.vdd,
        "time_unit": header["time_unit"],
        "voltage_unit": header["voltage_unit"],
        "current_unit": header["current_unit"],
        "pulling_resistance_unit": header["pulling_resistance_unit"],
        "leakage_power_unit": header["leakage_power_unit"],
        "cap_unit": header["capacitive_load_unit"],
        "thresholds": [(t, header[t]) for t in THRESHOLDS],
        "default_max_transition": header["default_max_transition"],
        "voltages": voltages,
    }


def render(library, cells):
    return _environment.get_template("cell.lib.j2").render(library=library, cells=cells)


def cell_text(text, cell):
    """The cell group of a rendered library, for comparing split and corner files."""
    start = text.index(f'    cell ("{cell}")')
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position + 1]
    raise ValueError(f"{cell}: unbalanced cell group")
