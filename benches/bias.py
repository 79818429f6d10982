#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lugsail import decks, measure, spice  # noqa: E402

RAMP = 1e-9
ENABLE = 2e-9
STOP = 60e-9
TMAX = 2e-12
SETTLED = 0.05

# bias loaded by the pump's diode and the preset switch, as in the core
LOAD = [
    "xcp lo hi lo hi hi lo ibias ctrl held vdd 0 cp",
    "xlpf ctrl held lo lo vmid 0 lpf",
    "cctrl_start ctrl 0 1f",
]


def operating_point(folder):
    """Bias with its load at the corner's supply, enabled, as the point every start must reach."""
    # en is tied high, so en_b sits at 0; with the 0.22 to 0.48 V divider at tt, gmin and source
    # stepping both stopped on en_b without this hint
    body = "\n".join([
        decks.SHUNT, "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0",
        "xbias hi ibias vmid vlo vhi vdd 0 bias", *LOAD, ".nodeset v(xbias.en_b)=0",
        ".control", "op",
        "print v(xbias.set) v(ibias) v(vmid) v(xbias.kick)",
        ".endc",
    ])
    log = spice.run_deck("\n".join(["* bias operating point", spice.includes(), body, ".end"]), folder, "bias_op")
    return {name: measure.printed_value(log, f"v({name})") for name in ("xbias.set", "ibias", "vmid", "xbias.kick")}


def start_time(wave, begin, final):
    """Time from begin until the reference node and the bias line stay within SETTLED of their final values."""
    time = wave["time"]
    inside = np.ones(time.size, dtype=bool)
    for node in ("xbias.set", "ibias"):
        inside &= np.abs(wave[f"v({node})"] - final[node]) <= SETTLED * abs(final[node])
    return measure.settle_time(time, inside, begin)


def case(folder, name, supply, enable, initial, uic=True):
    body = "\n".join([
        decks.SHUNT,
        f"bvdd vdd 0 v={{{supply}}}",
        "bhi hi 0 v=v(vdd)",
        "vlo lo 0 0",
        f"ben en_source 0 v={{{enable}}}",
        "ren en_source en 1k",
        "cen en 0 10f",
        "xbias en ibias vmid vlo vhi vdd 0 bias", *LOAD,
        initial,
    ])
    return spice.run_transient(body, folder, name, STOP, TMAX, 4 * STOP / TMAX,
                               ["v(vdd)", "v(en)", "v(xbias.set)", "v(ibias)", "v(xbias.gate)"], uic=uic)


def main():
    spice.refuse_mismatch("bias")
    folder = Path(spice.environment()["SIGNOFF_DIR"])
    vdd = spice.corner_value("vdd")
    final = operating_point(folder)
    ramp = f"vdd*0.5*(1+tanh((time-{RAMP:.3e})/{RAMP / 4:.3e}))"
    on = f"vdd*0.5*(1+tanh((time-{ENABLE:.3e})/{decks.EDGE / 2:.3e}))"
    starts = {}

    # supply ramp with the enable tied high, every node from zero
    wave = case(folder, "bias_ramp", ramp, ramp, ".ic v(vdd)=0")
    begin = measure.crossings(wave["time"], wave["v(vdd)"], 0.9 * vdd, "rise")
    starts["ramp"] = start_time(wave, begin[0], final)

    # enable after the supply, from the disabled operating point
    wave = case(folder, "bias_enable", "vdd", on, "", uic=False)
    begin = measure.crossings(wave["time"], wave["v(en)"], 0.5 * vdd, "rise")
    starts["enable"] = start_time(wave, begin[0], final)

    # enabled with the mirror gate at the supply and nothing flowing, the state a supply step leaves
    wave = case(folder, "bias_stuck", "vdd", "vdd",
                f".ic v(vdd)={{vdd}} v(hi)={{vdd}} v(en)={{vdd}} v(xbias.gate)={{vdd}} v(xbias.set)=0 v(ibias)=0")
    starts["stuck"] = start_time(wave, wave["time"][0], final)

    print(f"set_v = {final['xbias.set']:.4f}")
    print(f"ibias_v = {final['ibias']:.4f}")
    print(f"vmid_v = {final['vmid']:.4f}")
    print(f"kick_v = {final['xbias.kick']:.4f}")
    for name, value in starts.items():
        print(f"start_{name}_ns = {value * 1e9:.3f}")
    print(f"start_ns = {max(starts.values()) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.print_cpu_minutes()
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    spice.print_cpu_minutes()
