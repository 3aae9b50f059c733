# Settling time of the rx and p1db records
import os
import sys
import tomllib

import numpy as np

from kagami import p1db, rx
from kagami.records import MeasurementError, progress, read_scalars, read_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "kagami_quad.limits.toml")
FIF = 20e6
RX_ROWS = {"conv_gain_db": "conv_gain", "iq_phase_err_deg": "iq_phase", "drop_mv": "drop",
           "vds_gm_mv": "headroom", "power_mw": "power"}
MARGIN_SHARE = 0.1
GAIN_TOLERANCE_DB = 0.1


def cut(wave, end):
    kept = wave["time"] <= end * (1 + 1e-9)
    if wave["time"][-1] < end * (1 - 1e-9):
        raise MeasurementError(f"record ends at {wave['time'][-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
    return {name: values[kept] for name, values in wave.items()}


def limits():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {figure: rows[row].get("min", rows[row].get("max")) for figure, row in RX_ROWS.items()}


def shortest(settles, passed):
    # The shortest settle from which every longer one passes as well
    chosen = None
    for settle, good in sorted(zip(settles, passed), reverse=True):
        if not good:
            break
        chosen = settle
    return chosen


def study_rx(folder, settles):
    scalars = read_scalars(os.path.join(folder, "rx_main.txt"), ("f_rf", "v_avail", "vdd", "p_ref_w"))
    wave = read_wave(os.path.join(folder, "rx_main.dat"), rx.WAVE)

    # Cut the main run where a run of each settle would end, and measure it as bench rx does
    rows = []
    for settle in settles:
        try:
            figures = rx.main_figures(cut(wave, settle + 2 / FIF), {**scalars, "t_settle": 0.0},
                                      f"settle {settle * 1e9:.0f} ns")
        except MeasurementError as error:
            figures = str(error)
        rows.append((settle, figures))
    longest = rows[-1][1]
    if isinstance(longest, str):
        raise MeasurementError(f"the longest settle gives no figures: {longest}")
    bounds = limits()

    print(f"{'settle':>7} {'window':>7} " + " ".join(f"{name:>17}" for name in list(RX_ROWS) + ["lo_mhz", "if_mhz"]))
    passed = []
    for settle, figures in rows:
        if isinstance(figures, str):
            passed.append(False)
            print(f"{settle * 1e9:5.0f}ns no figures: {figures}")
            continue
        good = all(abs(figures[name] - longest[name]) <= MARGIN_SHARE * abs(bounds[name] - longest[name])
                   for name in RX_ROWS)
        passed.append(good)
        window = settle + 2 / FIF - 2 / (figures["if_mhz"] * 1e6)
        print(f"{settle * 1e9:5.0f}ns {window * 1e9:5.1f}ns " + " ".join(
            f"{figures[name]:9.3f} ({figures[name] - longest[name]:+6.3f})" for name in list(RX_ROWS) + ["lo_mhz", "if_mhz"])
            + ("" if good else "  outside a tenth of a margin"))
    print("tolerance, a tenth of the margin of the longest settle: " + ", ".join(
        f"{name} {MARGIN_SHARE * abs(bounds[name] - longest[name]):.3f}" for name in RX_ROWS))
    chosen = shortest(settles, passed)
    print(f"shortest settle within tolerance: {'none' if chosen is None else f'{chosen * 1e9:.0f} ns'}")


def study_p1db(folder, settles):
    scalars = read_scalars(os.path.join(folder, "p1db.txt"), ("levels", "f_rf"))
    wave = read_wave(os.path.join(folder, "p1db.dat"), rx.WAVE)

    # Cut each level where a hold of each settle would end, and judge it by the loose lock that bench
    # p1db used when this study sized its holds
    print(f"{'level':>7} {'settle':>7} {'window':>8} {'lock':>6} {'gain':>16} {'LO':>10}")
    for index in range(int(scalars["levels"])):
        step, p_dbm = scalars[f"t_step_{index}"], scalars[f"p_dbm_{index}"]
        results = []
        for settle in settles:
            part = cut(wave, step + settle + 2 / FIF)
            label = f"level {p_dbm:g} dBm, settle {settle * 1e9:.0f} ns"
            try:
                start, stop, _ = rx.analysed_window(part, scalars["f_rf"], label)
                judged = p1db.quadrature_lock(part, start, stop, label)
                gain = np.nan
                if judged["locked"]:
                    gain = rx.conversion(part, scalars["f_rf"], scalars[f"v_avail_{index}"], label)["gain"]
            except MeasurementError as error:
                print(f"{p_dbm:5.0f}dBm {settle * 1e9:5.0f}ns no figures: {error}")
                continue
            results.append((settle, start, judged, gain))
        if not results or results[-1][0] != settles[-1]:
            raise MeasurementError(f"level {p_dbm:g} dBm gives no figures at the longest settle")
        longest = results[-1]
        passed = []
        for settle, start, judged, gain in results:
            good = judged["locked"] == longest[2]["locked"] and (
                not judged["locked"] or abs(gain - longest[3]) <= GAIN_TOLERANCE_DB)
            passed.append(good)
            print(f"{p_dbm:5.0f}dBm {settle * 1e9:5.0f}ns {(start - step) * 1e9:6.1f}ns "
                  f"{'yes' if judged['locked'] else 'no':>6} {gain:8.3f} ({gain - longest[3]:+6.3f}) "
                  f"{judged['f_i_mhz']:9.3f}" + ("" if good else "  differs"))
        chosen = shortest([result[0] for result in results], passed)
        print(f"{p_dbm:5.0f}dBm shortest settle with the same lock verdict and the gain within "
              f"{GAIN_TOLERANCE_DB} dB: {'none' if chosen is None else f'{chosen * 1e9:.0f} ns'}")


def main(arguments):
    if len(arguments) < 3 or arguments[0] not in ("rx", "p1db"):
        print("usage: python3 -m study.settle rx|p1db FOLDER SETTLE_NS...", file=sys.stderr)
        return 2
    settles = sorted(float(value) * 1e-9 for value in arguments[2:])
    progress(f"settle: {arguments[0]} records in {arguments[1]}, settles {', '.join(arguments[2:])} ns")
    try:
        (study_rx if arguments[0] == "rx" else study_p1db)(arguments[1], settles)
    except MeasurementError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
