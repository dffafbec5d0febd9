import sys
from pathlib import Path

import numpy as np

from model.parameters import Parameters, Pump

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
VCTRL_V = np.round(np.arange(0.30, 0.901, 0.05), 3)


def band_table(top_hz, step_hz, gain_hz_per_v, end_gain_hz_per_v):
    """Bands evenly spaced downwards from top_hz at 0.6 V, each with a gain that falls towards the ends."""
    bend = (gain_hz_per_v - end_gain_hz_per_v) / (3 * 0.3 ** 2)
    shape = gain_hz_per_v * (VCTRL_V - 0.6) - bend * (VCTRL_V - 0.6) ** 3
    return {band: (VCTRL_V.copy(), top_hz - step_hz * band + shape) for band in range(32)}


def parameters(tuning):
    pump = Pump(vctrl_v=np.array([0.3, 0.45, 0.6, 0.75, 0.9]),
                up_a=np.array([188e-6, 186e-6, 184e-6, 182e-6, 179e-6]),
                down_a=np.array([178e-6, 182e-6, 184e-6, 186e-6, 187e-6]),
                offset_s=np.array([-3e-12, -1e-12, 0.5e-12, 2e-12, 4e-12]),
                gain_c_per_s=np.full(5, 213e-6), reset_pulse_s=120e-12, standby_leak_a=-2e-9)
    return Parameters(vdd=1.2, divide=32, r1_ohm=20.2e3, c1_f=20.4e-12, c2_f=0.9e-12, preset_v=0.6, preset_ohm=2e3,
                      pump=pump, tuning=tuning, bias_delay_s=150e-9, oscillator_delay_s=30e-9,
                      amplitude_tau_s=60e-9, amplitude_shift_hz=8e6)


# the plan's bands, the same bands 152 MHz slower (the widest drift from -40 to 105 C in the design
# review), bands too far apart for the cal-fail tolerance, and bands that barely tune
TABLES = {
    "logic_parameters.json": band_table(8.6e9, 39e6, 140e6, 105e6),
    "logic_drifted.json": band_table(8.6e9 - 152e6, 39e6, 140e6, 105e6),
    "logic_wide_steps.json": band_table(8.6e9, 80e6, 140e6, 105e6),
    "logic_flat_tuning.json": band_table(8.6e9, 39e6, 2e6, 2e6),
}


def main():
    for name, tuning in TABLES.items():
        parameters(tuning).to_json(CASES / name)
        print(f"wrote {CASES / name}", file=sys.stderr)


if __name__ == "__main__":
    main()
