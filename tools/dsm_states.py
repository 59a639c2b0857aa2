#!/usr/bin/env python3

import argparse

import numpy as np

# SCALING OF THE BUILT NETWORKS
# Volts of differential integrator output per unit of normalized state, and the RC scale at tt.
# C1 = 31.9 pF with Rdac1 = 13 kOhm, C2 = 4.0 pF with R2 = 89.4 kOhm and Rdac2 = 210.9 kOhm.
STATE1_SCALE = 0.2261
STATE2_SCALE = 0.074
TAU_NOMINAL = 1.2

# CORNERS
# RC product against tt from the PDK sheet resistance, MIM and resistor temperature coefficient.
# The input is the direct path as a fraction of the DAC range, and the mixer adds a fifth of it.
CORNERS = [
    ("tt", 1.0, 0.65),
    ("ss_cold", 1.24, 0.72),
    ("ff_hot", 0.79, 0.60),
]


def run(u_dc, u_amp, u_freq, tau_scale, clocks=20000, steps=64, delay=0.0, seed=1):
    """Second-order CIFB loop with NRZ DAC, coefficients 1 and 1.5. Time is in clock periods."""
    rng = np.random.default_rng(seed)
    dt = 1.0 / steps
    delay_steps = int(round(delay * steps))
    y1 = y2 = 0.0
    v = 1.0
    peak1 = peak2 = 0.0
    bits = np.empty(clocks)
    for n in range(clocks):
        v_next = 1.0 if y2 >= 0 else -1.0
        for k in range(steps):
            if k == delay_steps:
                v = v_next
            t = n + k * dt
            chop = np.sign(np.sin(2 * np.pi * u_freq * t)) if u_freq else 0.0
            u = u_dc + u_amp * chop + 1e-4 * rng.standard_normal()
            y1 += dt * (u - v) / tau_scale
            y2 += dt * (y1 - 1.5 * v) / tau_scale
            peak1 = max(peak1, abs(y1))
            peak2 = max(peak2, abs(y2))
        bits[n] = v
    return peak1, peak2, bits[clocks // 10:].mean()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--clocks", type=int, default=4000)
    parser.add_argument("--delay", type=float, default=0.03, help="loop delay in clock periods")
    args = parser.parse_args()

    # lo at 220 kHz is 0.0215 of the clock
    lo = 0.0215
    print(f"{'corner':8s} {'input':>6s} {'tau':>5s} {'peak y1':>8s} {'peak y2':>8s} "
          f"{'int1 V/side':>11s} {'int2 V/side':>11s}")
    for name, rc_scale, direct in CORNERS:
        tau = TAU_NOMINAL * rc_scale
        for level in (direct, 0.725):
            peaks = [run(sign * level, sign * level / 5, lo, tau, args.clocks, steps=32,
                         delay=args.delay) for sign in (1, -1)]
            peak1 = max(p[0] for p in peaks)
            peak2 = max(p[1] for p in peaks)
            print(f"{name:8s} {1.2 * level:6.2f} {tau:5.2f} {peak1:8.2f} {peak2:8.2f} "
                  f"{STATE1_SCALE * peak1 / 2:11.3f} {STATE2_SCALE * peak2 / 2:11.3f}")


if __name__ == "__main__":
    main()
