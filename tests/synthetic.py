# Synthetic bench records
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_LO = 2.4203e9
F_RF = 2.44e9
V_AVAIL = 1e-3
LO_SWING = 0.6
VDD = 1.2
IF_COMMON = 1.03


def time_grid(stop, step=4e-12, seed=1, uniform=False):
    # Draw steps from 0.3 to 1.7 times the mean, as a variable-step solver leaves them
    if uniform:
        count = int(round(stop / step))
        return np.linspace(0.0, stop, count + 1)
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_wave(path, columns, scale="time"):
    names = list(columns)
    assert names[0] == scale
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15s}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .8e", delimiter=" ")


def write_scalars(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value:.10g}\n")


def tank_columns(time, phase_i, swing_i=LO_SWING, swing_q=LO_SWING, lo_phase=-90.0, common=1.0):
    # Tank differential voltages around a common level, from the I tank's phase in radians
    tank_i = swing_i * np.cos(phase_i)
    tank_q = swing_q * np.cos(phase_i + np.radians(lo_phase))
    return {
        "tip": common + tank_i / 2, "tin": common - tank_i / 2,
        "tqp": common + tank_q / 2, "tqn": common - tank_q / 2,
    }, tank_i, tank_q


def edge_grid(time, f_lo, lo_phase):
    # Add samples 5 fs either side of every tank zero crossing, so that ideal switching edges are resolved
    edges = []
    for shift in (0.0, np.radians(lo_phase)):
        first = (np.pi / 2 - shift) / (2 * np.pi * f_lo)
        count = int(time[-1] * f_lo * 2) + 4
        crossings = first + np.arange(-2, count) / (2 * f_lo)
        edges.append(crossings)
    edges = np.concatenate(edges)
    edges = edges[(edges > 1e-12) & (edges < time[-1] - 1e-12)]
    return np.unique(np.concatenate((time, edges - 5e-15, edges + 5e-15)))


def receiver(time, f_lo=F_LO, f_rf=F_RF, v_avail=V_AVAIL, gain_i=1.0, gain_q=1.0, lo_phase=-90.0,
             feedthrough=0.0, offset_i=0.0, offset_q=0.0, swing=LO_SWING, rf_phase=0.3):
    # Ideal square-wave commutation of the RF tone by each tank's sign, scaled by gain_i and gain_q
    time = edge_grid(time, f_lo, lo_phase)
    rise = 1 - np.exp(-time / 2e-9)
    tanks, tank_i, tank_q = tank_columns(time, 2 * np.pi * f_lo * time, swing * rise, swing * rise, lo_phase)
    rf = v_avail * np.cos(2 * np.pi * f_rf * time + rf_phase)
    out_i = gain_i * np.sign(tank_i) * rf + feedthrough * tank_i / LO_SWING
    out_q = gain_q * np.sign(tank_q) * rf + feedthrough * tank_q / LO_SWING
    ripple = np.cos(4 * np.pi * f_lo * time)
    columns = {"time": time, **tanks}
    columns.update({
        "ifip": IF_COMMON + offset_i / 2 + out_i / 2, "ifin": IF_COMMON - offset_i / 2 - out_i / 2,
        "ifqp": IF_COMMON - 0.002 + offset_q / 2 + out_q / 2, "ifqn": IF_COMMON - 0.002 - offset_q / 2 - out_q / 2,
        "taili": 0.42 + 0.05 * ripple, "tailq": 0.43 + 0.05 * ripple, "src": 0.02 + 0.01 * ripple,
        "idd": 4e-3 + 0.5e-3 * ripple,
    })
    return columns


def rx_scalars(f_rf=F_RF, v_avail=V_AVAIL, t_stop=160e-9, code=3, t_settle=50e-9):
    return {"f_rf": f_rf, "v_avail": v_avail, "vdd": VDD, "p_ref_w": 0.2e-3, "code": code, "t_settle": t_settle,
            "t_stop": t_stop}


def search_scalars(code=3):
    values = {"code": code}
    for index in range(8):
        values[f"f_code{index}"] = 2.442e9 + (index - code) * 40e6
    return values


def write_rx(folder, columns, scalars=None, search=None):
    write_wave(os.path.join(folder, "rx_main.dat"), columns)
    write_scalars(os.path.join(folder, "rx_main.txt"), scalars or rx_scalars(t_stop=columns["time"][-1]))
    write_scalars(os.path.join(folder, "rx_search.txt"), search or search_scalars())


def run_module(module, folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def oscillator_record(stop=20e-9, f_lo=2.44e9, swing_i=0.6, swing_q=0.58, lag=1.0, step=1e-12, growth=0.0):
    # Oscillator block record with every held net a known function of the I tank's phase
    # The I tank crosses zero rising at the record's end and Q lags it by 90 degrees; each
    # coupling gate follows its drive tank, lagging by lag radians. growth is the tank
    # amplitude's relative rise per ns, for a record that is still settling.
    time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
    return time, oscillator_columns(time, stop, f_lo, swing_i, swing_q, lag, growth)


def oscillator_columns(time, stop, f_lo, swing_i, swing_q, lag, growth=0.0):
    theta = 2 * np.pi * f_lo * (np.asarray(time) - stop)
    scale = 1 + growth * (np.asarray(time) - stop) * 1e9
    tank_i = swing_i * scale * np.sin(theta)

    def level(value):
        return np.full_like(theta, value)
    tank_q = swing_q * scale * np.sin(theta - np.pi / 2)
    columns = {
        "tip": 1.0 + tank_i / 2, "tin": 1.0 - tank_i / 2, "tqp": 1.01 + tank_q / 2, "tqn": 1.01 - tank_q / 2,
        "taili": 0.30 + 0.05 * np.cos(2 * theta), "tailq": 0.31 + 0.05 * np.cos(2 * theta + np.pi),
        "ctaili": 0.45 + 0.02 * np.cos(2 * theta + 0.3), "ctailq": 0.46 + 0.02 * np.cos(2 * theta + 0.3 + np.pi),
        "gia": 0.62 - 0.25 * np.sin(theta), "gib": 0.62 + 0.25 * np.sin(theta),
        "gqa": 0.63 - 0.24 * np.sin(theta - np.pi / 2), "gqb": 0.63 + 0.24 * np.sin(theta - np.pi / 2),
        "ifip": 1.011 + 0.001 * np.cos(2 * theta), "ifin": level(1.012), "ifqp": level(1.013), "ifqn": level(1.014),
        "ami": -1.40e-3 + 0.2e-3 * np.cos(2 * theta), "amq": -1.45e-3 + 0.2e-3 * np.cos(2 * theta),
        "aci": level(-0.20e-3), "acq": level(-0.21e-3),
    }
    for gate, source in (("kia", "tqp"), ("kib", "tqn"), ("kqa", "tin"), ("kqb", "tip")):
        # the drive tank's sign and phase, moved back by lag
        sign = 1 if source in ("tqp", "tip") else -1
        shift = -np.pi / 2 if source in ("tqp", "tqn") else 0.0
        columns[gate] = 0.7 + 0.3 * sign * np.sin(theta + shift - lag)
    return columns

def rx_main_scalars(code_fixed=0, fif=20e6, tone_from_reading=0, f_lo_read=F_LO, t_read=60e-9, **options):
    # The main run's record as bench rx writes it, with the code's origin and the tone's placement
    return {**rx_scalars(**options), "code_fixed": code_fixed, "fif": fif, "tone_from_reading": tone_from_reading,
            "f_lo_read": f_lo_read, "t_read": t_read}


def search_readings(frequencies, code):
    # A search record from the reading of every code, in Hz
    return {**{f"f_code{index}": value for index, value in enumerate(frequencies)}, "code": code}
