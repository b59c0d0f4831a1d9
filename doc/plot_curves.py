import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import figures  # noqa: E402


def load(bench):
    path = f"build/signoff/vdd5_clamp.sim.{bench}/spec/{bench}/tt/{bench}.raw"
    if not os.path.exists(path):
        raise SystemExit(f"no tt run of {bench}: run signoff sim first (make plots does)")
    return figures.read_raw(path)


def panel(axis, data, scale, unit, title):
    time = data["time"] * scale
    axis.plot(time, data["v(vdd5)"], label="VDD5")
    axis.plot(time, data["v(xdut.xcore.set)"], label="SET", linestyle="--")
    axis.set_xlabel(f"time ({unit})")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    current = axis.twinx()
    current.plot(time, figures.channel_current(data), color="tab:red", label="clamp channel")
    current.set_ylabel("A", color="tab:red")
    axis.legend(loc="center right", fontsize=7)


figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2))
panel(left, load("hbm"), 1e9, "ns", "2 kV HBM, unpowered rail, tt")
left.set_xlim(0, 1000)
panel(right, load("step"), 1e6, "us", "10 ns step to 5.5 V from 10 ohm, tt")
figure.text(0.01, 0.01, "every drawn block extracted; signoff sim at tt; drawn by doc/plot_curves.py (make plots)", fontsize=6)
figure.tight_layout()
figure.savefig("doc/plots/main_curves.png", dpi=90)
