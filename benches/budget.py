#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, jitter, measure, spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "plots" / "phase-noise.png"
N = 16
# the preset band of the loop bench at tt
BAND = decks.PRESET_BAND
WINDOW = decks.WINDOW
TUNING_STOP = 1.4e-9
TUNING_FROM = 0.45e-9
TUNING_STEP = 2e-12

# the loop's nominal values from the architecture, scaled as the corner scales the passives
NOMINAL = {"tref": 4e-9, "vmid": 0.35, "r": 8.5e3, "c1": 10e-12, "c2": 0.5e-12,
           "ip_up": 50e-6, "ip_dn": 50e-6, "pfd_reset": 45e-12}
# the parts of the architecture's jitter budget
PARTS = {"part_ring": ("ring", "ring_tail"), "part_dividers": ("divider",), "part_pump_filter": ("pump", "filter")}
LABELS = {"ring": "ring stages (impulse sensitivity)", "ring_tail": "ring tail and control",
          "pump": "pump and bias", "filter": "filter", "reference": "reference (assumed)",
          "divider": "dividers (budgeted)"}


def tuning(folder, volts):
    """Frequency of the ring at BAND and a fixed control voltage, with its real loads."""
    vectors = ["v(p0)"]
    name = f"tuning_{int(round(volts * 1000))}mv"
    steps = int(1.2 * TUNING_STOP / TUNING_STEP) + 2000
    text = "\n".join([f"* {name}", spice.includes(), jitter.ring_bench(BAND, volts),
                      spice.transient(TUNING_STOP, TUNING_STEP, steps, vectors, f"{name}.txt"), ".end"])
    spice.run_deck(text, folder, name, TUNING_STOP)
    wave = measure.read_table(Path(folder) / f"{name}.txt")
    vdd = spice.corner_value("vdd")
    rises = measure.crossings(wave["time"], wave["v(p0)"], vdd / 2, "rise")
    return measure.frequency(rises[rises > TUNING_FROM])


def parameters(folder):
    scale_r = spice.corner_value("rscale")
    scale_c = spice.corner_value("cscale")
    params = dict(NOMINAL)
    params["r"] *= scale_r
    params["c1"] *= scale_c
    params["c2"] *= scale_c
    params.update({"vdd": spice.corner_value("vdd"), "temperature": spice.corner_value("temp"),
                   "vlo": WINDOW[0], "vhi": WINDOW[1]})
    with ThreadPoolExecutor(max_workers=2) as pool:
        low, high = pool.map(lambda volts: tuning(folder, volts), WINDOW)
    params[f"f_lo_{BAND}"] = low
    params[f"f_hi_{BAND}"] = high
    return params


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = result["frequency"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=72)
    total = sum(result["densities"].values())
    for name, density in result["densities"].items():
        axes.semilogx(f, 10 * np.log10(density / 2), lw=1.2,
                      label=f"{LABELS[name]}, {result['by_source_ps'][name]:.2f} ps")
    axes.semilogx(f, 10 * np.log10(total / 2), "k", lw=2, label=f"total, {result['jitter_ps']:.2f} ps")
    axes.axvspan(jitter.BAND_LOW, jitter.BAND_HIGH, color="0.92", zorder=0)
    axes.set_xlim(f[0], f[-1])
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Estimate at tt, N = 16, from .noise and impulse sensitivity\n"
                   "(drawn by benches/budget.py, rms jitter over the shaded 1 to 125 MHz)", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=72)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kick-charge", type=float, default=jitter.KICK_CHARGE)
    parser.add_argument("--kick-node", default="p0")
    parser.add_argument("--no-plot", action="store_true")
    options = parser.parse_args()
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    params = parameters(folder)
    result = jitter.estimate(folder / "jitter", params, N, options.kick_charge, options.kick_node)
    if not options.no_plot:
        plot(result, PLOT)

    print(f"kick_fc = {options.kick_charge * 1e15:.3f}")
    print(f"kick_node = {jitter.PHASES.index(options.kick_node)}")
    print(f"ring_band = {result['band']}")
    print(f"ring_ctrl_v = {result['ctrl']:.4f}")
    print(f"ring_ghz = {result['ring_ghz']:.4f}")
    print(f"kvco_mhz_per_v = {result['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"pump_sink_ua = {result['pump_sink_ua']:.2f}")
    print(f"loop_bw_mhz = {result['bandwidth_hz'] / 1e6:.2f}")
    x, sensitivity = result["sensitivity"]
    print(f"isf_mean_rad_per_fc = {np.mean(sensitivity) * 1e-15:.4f}")
    print(f"isf_rms_rad_per_fc = {np.sqrt(np.mean(sensitivity ** 2)) * 1e-15:.4f}")
    measured, predicted = result["steady_shift_hz"]
    print(f"steady_shift_mhz = {measured / 1e6:.3f}")
    print(f"steady_shift_predicted_mhz = {predicted / 1e6:.3f}")
    free = result["free_running"]["ring"] + result["free_running"]["ring_tail"]
    for offset in (1e6, 10e6):
        density = np.interp(np.log(offset), np.log(result["frequency"]), free)
        print(f"ring_free_dbc_at_{offset / 1e6:g}mhz = {10 * np.log10(density / 2):.1f}")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    for name, value in result["by_source_ps"].items():
        print(f"{name}_ps = {value:.3f}")
        print(f"{name}_share_pct = {result['share_pct'][name]:.1f}")
    for part, names in PARTS.items():
        print(f"{part}_ps = {np.sqrt(sum(result['by_source_ps'][name] ** 2 for name in names)):.3f}")
    spice.print_cpu_minutes()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, jitter.JitterError) as error:
        print(f"budget bench: {error}", file=sys.stderr)
        sys.exit(1)
