# Settling of the model's oscillator block
import sys

import numpy as np

from kagami import blocks
from kagami.records import MeasurementError, progress, run

# A few hundred ns stand as the settled reference; the reader's window is judged by cutting the
# record where a shorter block would end.
STOP = 400e-9
FIRST_CUT = 30e-9
CUT_STEP = 5e-9
SWING_TOLERANCE = 0.01
LO_TOLERANCE = 0.1e6
CURRENT_TOLERANCE = 0.01
IF_NETS = ("ifip", "ifin", "ifqp", "ifqn")


def cut(wave, end):
    kept = wave["time"] <= end * (1 + 1e-9)
    return {name: values[kept] for name, values in wave.items()}


def differences(reading, reference):
    # Change of each input of the model against the settled reference, with its sign
    swing = reading["swing"] / reference["swing"] - 1
    currents = max((reading["currents"][tail] / reference["currents"][tail] - 1 for tail in blocks.TAILS), key=abs)
    levels = max((reading["means"][net] - reference["means"][net] for net in blocks.HELD + IF_NETS), key=abs)
    return {"swing": swing, "lo": reading["f_lo"] - reference["f_lo"], "currents": currents,
            "lag": np.degrees(reading["coupling_lag"] - reference["coupling_lag"]),
            "phase": reading["phase"] - reference["phase"], "levels": levels}


def settled_from(cuts, good):
    # The earliest cut from which every later one is within tolerance
    chosen = None
    for end, passed in sorted(zip(cuts, good), reverse=True):
        if not passed:
            break
        chosen = end
    return chosen


def measure(folder):
    site = blocks.corner()
    op = blocks.operating_point(site)
    code, search = blocks.code_search(site, op)
    progress(f"settle: code {code}, margin {blocks.code_margin(search, code) :.2f} MHz; "
             f"oscillator block for {STOP * 1e9:.0f} ns")
    wave, path = blocks.oscillator_record(site, op, code, STOP)
    reference = blocks.oscillator_states(wave, path)
    progress(f"settle: reference at {STOP * 1e9:.0f} ns, LO {reference['f_lo'] / 1e6:.3f} MHz, "
             f"swing {reference['swing'] * 1e3:.1f} mV")

    # Read each cut as the model reads its block
    cuts = np.arange(FIRST_CUT, STOP + CUT_STEP / 2, CUT_STEP)
    rows = []
    print(f"{'stop':>6} {'swing %':>9} {'LO MHz':>8} {'tails %':>8} {'lag deg':>8} {'phase':>7} "
          f"{'levels mV':>9}  reader", file=sys.stderr)
    for end in cuts:
        try:
            change = differences(blocks.oscillator_states(cut(wave, end), f"cut at {end * 1e9:.0f} ns"), reference)
            verdict = "reads"
        except MeasurementError as error:
            change, verdict = None, f"refuses: {error}"
        rows.append((end, change))
        if change is None:
            print(f"{end * 1e9:5.0f}  {verdict}", file=sys.stderr)
            continue
        print(f"{end * 1e9:5.0f} {change['swing'] * 100:+9.3f} {change['lo'] / 1e6:+8.3f} "
              f"{change['currents'] * 100:+8.3f} {change['lag']:+8.3f} {change['phase']:+7.3f} "
              f"{change['levels'] * 1e3:+9.2f}  {verdict}", file=sys.stderr)

    # Earliest stop from which the amplitude, the LO and the tail currents hold
    def within(change):
        return change is not None and abs(change["swing"]) <= SWING_TOLERANCE and \
            abs(change["lo"]) <= LO_TOLERANCE and abs(change["currents"]) <= CURRENT_TOLERANCE
    ends = [end for end, _ in rows]
    settled = settled_from(ends, [within(change) for _, change in rows])
    swing_settled = settled_from(ends, [change is not None and abs(change["swing"]) <= SWING_TOLERANCE
                                        for _, change in rows])
    if settled is None or swing_settled is None:
        raise MeasurementError(f"the block never holds within tolerance of its {STOP * 1e9:.0f} ns reading")
    figures = {"code": code, "f_lo_mhz": reference["f_lo"] / 1e6, "swing_mv": reference["swing"] * 1e3,
               "settled_ns": settled * 1e9, "swing_settled_ns": swing_settled * 1e9}
    for end in (30e-9, 60e-9):
        change = dict(rows)[min(ends, key=lambda value: abs(value - end))]
        if change is None:
            raise MeasurementError(f"the reader refuses the record cut at {end * 1e9:.0f} ns")
        label = f"{end * 1e9:.0f}ns"
        figures.update({f"swing_error_{label}_pct": change["swing"] * 100, f"lo_error_{label}_mhz": change["lo"] / 1e6,
                        f"tail_error_{label}_pct": change["currents"] * 100, f"lag_error_{label}_deg": change["lag"],
                        f"level_error_{label}_mv": change["levels"] * 1e3})
    # Drift of the reference over its last 100 ns
    late = differences(blocks.oscillator_states(cut(wave, STOP - 100e-9), "cut 100 ns short"), reference)
    figures.update({"drift_100ns_swing_pct": late["swing"] * 100, "drift_100ns_lo_mhz": late["lo"] / 1e6})
    return figures


if __name__ == "__main__":
    sys.exit(run("oscillator_settle", measure))
