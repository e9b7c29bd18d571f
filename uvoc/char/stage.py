import hashlib

from .. import decks
from . import waveform

START_NS = 0.05
MAX_STEP_NS = 0.010
DECK_DEVICES = 500


def other_edge(edge):
    return "fall" if edge == "rise" else "rise"


def output_edge(input_edge, sense):
    return input_edge if sense == "positive_unate" else other_edge(input_edge)


def input_edge(out_edge, sense):
    return out_edge if sense == "positive_unate" else other_edge(out_edge)


class Bench:
    """One cell in ngspice: its copies, loads and the rows of a session."""

    def __init__(self, view, corner, section, header):
        self.view = view
        self.corner = corner
        self.section = section
        self.vdd = corner.vdd
        self.thresholds = {edge: waveform.Thresholds.from_header(header, edge) for edge in ("rise", "fall")}
        self.output_thresholds = {edge: float(header[f"output_threshold_pct_{edge}"]) / 100
                                  for edge in ("rise", "fall")}

    def copies(self, loads):
        """One copy of the cell per load; every output of a copy carries that copy's load."""
        result = []
        for k, load in enumerate(loads):
            nodes = []
            for pin in self.view.subckt.pins:
                if pin in self.view.supplies:
                    nodes.append(self.view.rail(pin))
                elif pin in self.view.logic.inputs:
                    nodes.append(f"n_{pin.lower()}")
                else:
                    nodes.append(f"y{k}_{pin.lower()}")
            loaded = [(f"{k}_{o.lower()}", f"y{k}_{o.lower()}") for o in self.view.logic.outputs]
            result.append({"nodes": nodes, "load": load * 1e-12, "outputs": loaded})
        return result

    def sources(self, related, side, points):
        result = []
        for pin in self.view.logic.inputs:
            if pin == related:
                text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
            else:
                level = self.vdd if side[pin] else 0.0
                text = f"0 {level:.6g} 1 {level:.6g}"
            result.append((pin, text))
        return result

    def measures(self, name, related, in_edge, targets, count):
        trig_level = self.thresholds[in_edge].delay * self.vdd
        lines = []
        for output, out_edge in targets:
            low, high = self.thresholds[out_edge].lower * self.vdd, self.thresholds[out_edge].upper * self.vdd
            targ_level = self.output_thresholds[out_edge] * self.vdd
            first, second = (low, high) if out_edge == "rise" else (high, low)
            for k in range(count):
                node = f"y{k}_{output.lower()}"
                label = f"{name}_{output.lower()}"
                lines.append(f"{label}_d{k} trig v(n_{related.lower()}) val={trig_level:.6g} {in_edge}=1 "
                             f"targ v({node}) val={targ_level:.6g} {out_edge}=1")
                lines.append(f"{label}_s{k} trig v({node}) val={first:.6g} {out_edge}=1 "
                             f"targ v({node}) val={second:.6g} {out_edge}=1")
        in_low, in_high = self.thresholds[in_edge].lower * self.vdd, self.thresholds[in_edge].upper * self.vdd
        a, b = (in_low, in_high) if in_edge == "rise" else (in_high, in_low)
        lines.append(f"{name}_in trig v(n_{related.lower()}) val={a:.6g} {in_edge}=1 "
                     f"targ v(n_{related.lower()}) val={b:.6g} {in_edge}=1")
        return lines

    def row(self, name, related, side, in_edge, targets, times, levels, count, stop_ns, trace=None):
        """One transient: the related pin replays a waveform row, the other inputs hold their side
        values, and every (output, edge) of targets is measured on every copy."""
        points = waveform.pwl(times, levels, self.vdd, in_edge == "rise", START_NS)
        row = {
            "name": name,
            "sources": self.sources(related, side, points),
            "step": MAX_STEP_NS * 1e-9,
            "stop": stop_ns * 1e-9,
            "max_step": MAX_STEP_NS * 1e-9,
            "measures": self.measures(name, related, in_edge, targets, count),
            "trace": trace,
            "probes": [f"v(y{k}_{output.lower()})" for output, _ in targets for k in range(count)],
        }
        return row

    def render(self, loads, rows, purpose):
        devices = len(loads) * len(self.view.subckt.devices)
        if devices > DECK_DEVICES:
            raise decks.SimulationError(f"{self.view.name}: {len(loads)} copies hold {devices} transistors, "
                             f"more than {DECK_DEVICES} in one deck")
        return decks.stage_deck(f"stage {self.view.name} {purpose}",
                                models=decks.model_lines(self.section, [self.view.subckt]), temp=self.corner.temp,
                                vdd=self.vdd, cell=self.view.name, cell_text=self.view.subckt.text,
                                inputs=self.view.logic.inputs, copies=self.copies(loads), rows=rows)

    def render_single(self, rows, purpose, seed=None, usage=False, kind="grid"):
        """One copy of the cell, whose output load each row sets (row["load"], farads) before its own
        transient, so that every point stops at the time its own load needs. A seed draws the
        mismatch of a Monte Carlo sample and usage prints ngspice's time at the end."""
        if len(self.view.subckt.devices) > DECK_DEVICES:
            raise decks.SimulationError(f"{self.view.name}: {len(self.view.subckt.devices)} transistors, "
                                        f"more than {DECK_DEVICES} in one deck")
        copy = self.copies([rows[0]["load"] * 1e12])[0]
        return decks.render("grid.sp.j2", title=f"{kind} {self.view.name} {purpose}",
                            models=decks.model_lines(self.section, [self.view.subckt]), temp=self.corner.temp,
                            vdd=self.vdd, cell=self.view.name, cell_text=self.view.subckt.text,
                            inputs=self.view.logic.inputs, copy=copy, rows=rows, seed=seed, usage=usage)

    def single_key(self, row):
        """Hash of the one-copy deck that measures one point (a row named 'key' with its load)."""
        if row["name"] != "key":
            raise ValueError("a key row must be named 'key'")
        return self.digest(self.render_single([row], "key"))

    def key(self, loads, row):
        """Hash of the whole deck that measures one row (built with the name 'key'),
        with the simulator version and the model files."""
        if row["name"] != "key":
            raise ValueError("a key row must be named 'key'")
        return self.digest(self.render(loads, [row], "key"))

    def digest(self, text):
        digest = hashlib.sha256()
        digest.update(text.encode())
        digest.update(decks.ngspice_version().encode())
        digest.update(decks.models_digest(self.section, [self.view.subckt]).encode())
        return digest.hexdigest()

    def results(self, values, name, output, out_edge, count):
        """(delay, slew) of one output per copy in ns, None where a measure found no crossing."""
        derate = self.thresholds[out_edge].derate
        label = f"{name}_{output.lower()}"
        out = []
        for k in range(count):
            delay = values.get(f"{label}_d{k}")
            slew = values.get(f"{label}_s{k}")
            if delay is None or slew is None:
                out.append(None)
            else:
                out.append((delay * 1e9, slew * 1e9 / derate))
        return out


def read_trace(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    if not rows:
        raise waveform.WaveformError(f"{path}: empty trace")
    columns = list(zip(*rows))
    return header, columns
