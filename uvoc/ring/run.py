import os
import time

from .. import kit
from ..char import plan as plan_module
from . import build, sta

TOLERANCE = 0.10


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Error of the STA period against the simulated one, and whether it is within the tolerance."""
    if not simulated > 0 or not predicted > 0:
        raise build.RingError(f"periods must be positive (simulated {simulated}, predicted {predicted})")
    error = (predicted - simulated) / simulated
    return error, abs(error) <= tolerance


def ring(cell, stages, side_text, corner_name, folder=None, predict=True, flavour="plain"):
    """(plan, simulated period, prediction, error, passed) of one ring at one corner, in ns; without
    predict the last three are None. In the extracted flavour every stage is the cell's extraction and
    the prediction reads the extracted Liberty."""
    corner = kit.parse_corner(corner_name)
    view = plan_module.load_view(kit.full_name(cell), None, flavour, corner.name)
    plan = build.ring_plan(view, stages, build.parse_side(side_text))
    label = f"{view.name.split('__')[-1]}_{stages}_{side_text.replace('=', '').replace(',', '_')}"
    folder = folder or os.path.join(plan_module.flavour_folder("ring", flavour), corner.name, label)
    prediction = None
    if predict:
        prediction = sta.predict_period(view.name, stages, plan.related, plan.output, plan.side, corner,
                                        lib_pattern=os.path.join(plan_module.lib_folder(corner, flavour), "*.lib"),
                                        folder=os.path.join(folder, "sta"))
    stop = build.first_stop(stages, prediction.period if prediction else None)
    simulated, _ = build.simulate_ring(view, corner, stages, plan.side, os.path.join(folder, "spice"), stop_ns=stop)
    if prediction is None:
        return plan, simulated, None, None, None
    error, passed = compare(prediction.period, simulated)
    return plan, simulated, prediction, error, passed


def command(args):
    started = time.time()
    kit.adopt([kit.full_name(args.cell)])
    plan, simulated, prediction, error, passed = ring(args.cell, args.stages, args.side, args.corner,
                                                      flavour=args.flavour)
    flavour = "" if args.flavour == "plain" else f", {args.flavour} flavour"
    print(f"ring {plan.view.name} {args.stages} stages {args.side or '-'} at {args.corner}{flavour}: "
          f"{plan.related} -> {plan.output} when {plan.condition.when() or '1'}")
    print(f"period: ngspice {1000 * simulated:.2f} ps, OpenSTA {1000 * prediction.period:.2f} ps "
          f"(rise launch {1000 * prediction.arrivals['rise']:.2f} ps, fall launch "
          f"{1000 * prediction.arrivals['fall']:.2f} ps), error {100 * error:+.2f}%, "
          f"{'pass' if passed else 'over 10%'}, {time.time() - started:.0f} s")
    return 0 if passed else 1
