"""pll_ctrl closed around the loop model"""

from .logic import CTRL, CTRL_ENABLE, CTRL_START, N, LogicError
from .model import Controls


def controls_of(outputs):
    """Model controls from the logic's outputs."""
    preset = None
    if outputs["preset_low"]:
        preset = "low"
    elif outputs["preset_mid"]:
        preset = "mid"
    elif outputs["preset_high"]:
        preset = "high"
    return Controls(enable=bool(outputs["enable"]), hold=bool(outputs["hold"]), sync=bool(outputs["sync"]),
                    boost=bool(outputs["boost"]), preset=preset, band=outputs["band"], trim=outputs["trim"],
                    n=outputs["n"])


def run(logic, loop, cycles, stop=None, actions=None):
    """Step the logic and the loop together for up to cycles reference periods.

    actions maps a period index to a callable that gets the logic before that period (to queue APB
    transfers), and stop ends the run when it returns true for an entry. Returns one entry a period.
    """
    actions = actions or {}
    trace = []
    for index in range(cycles):
        if index in actions:
            actions[index](logic)

        # Rising edge first, so the loop runs the period with the controls it sets
        start = logic.begin()
        step = loop.step(controls_of(start))
        end = logic.end(step.div_edges, step.late)
        entry = {
            "index": index,
            "controls": start,
            "outputs": end,
            "div_edges": list(step.div_edges),
            "late": bool(step.late),
            "vctrl": step.vctrl,
            "phase_error_s": step.phase_error_s,
        }
        trace.append(entry)
        if stop is not None and stop(entry):
            break
    return trace


def _started(logic, loop, n, cycles, stop):
    """Write N, start the logic and run until stop; the trace and the period index that takes the start write."""
    if logic.apb_write(N, n):
        raise LogicError(f"a write of N = {n} was refused")

    # Start on the first period of the run and note the period that takes the write
    responses = []
    logic.queue_write(CTRL, CTRL_ENABLE | CTRL_START, done=responses.append)
    first = logic.index
    trace = run(logic, loop, cycles, stop=stop)
    if not responses or responses[0]["pslverr"]:
        raise LogicError("the write that starts the logic was refused")
    return trace, responses[0]["index"] - first + 1


def cold_start(logic, loop, n, cycles):
    """Reference cycles from the write that starts the logic to its lock flag, or None if it stays low."""
    trace, commit = _started(logic, loop, n, cycles, stop=lambda entry: entry["outputs"]["locked"])
    if not trace or not trace[-1]["outputs"]["locked"]:
        return None
    return trace[-1]["index"] - commit


def calibrated(logic, loop, n, cycles):
    """Band and trim that the logic has set when boost first rises after the start, or None if it never rises.

    The loop is held open until then, so the pump's figures do not bear on them.
    """
    trace, _ = _started(logic, loop, n, cycles, stop=lambda entry: entry["controls"]["boost"])
    if not trace or not trace[-1]["controls"]["boost"]:
        return None
    return int(trace[-1]["controls"]["band"]), int(trace[-1]["controls"]["trim"])
