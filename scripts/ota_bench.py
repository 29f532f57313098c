#!/usr/bin/env python3
"""impscf_ota design bench"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import spice  # noqa: E402

CORNERS = {
    "tt": spice.Corner("tt", 1.8, 27),
    "ss": spice.Corner("ss", 1.62, -40),
    "ff": spice.Corner("ff", 1.98, 85),
}
WORK = ROOT / "build" / "ota"
VCM = 0.9
SEEDS = range(1, 11)
SOURCE = "schematic"

# Devices held to the saturation rule, by instance path below the OTA
NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
SATURATED = (
    [("xmb", NFET)]
    + [(f"xmt{i}", NFET) for i in range(1, 8)]
    + [(f"xm{side}{finger}", NFET) for side in "12" for finger in "abcdefg"]
    + [("xm3", PFET), ("xm4", PFET)]
    + [(f"xm5{finger}", PFET) for finger in "abcd"]
    + [(f"xm6{finger}", NFET) for finger in "abcdefgh"]
    + [("xtrim.xd1.xma", NFET), ("xtrim.xu0_1.xma", NFET), ("xtrim.xu4_1.xma", NFET), ("xtrim.xue.xma", NFET)]
)

# Feedback networks of the two phases: OUT-INN capacitor, INN to AC ground, OUT load
PHASES = {
    "phase1": {"feedback": "4.2p", "shunt": "0.2p", "load": "2p"},
    "phase2": {"feedback": "4p", "shunt": "20f", "load": "2p"},
}


class BenchError(RuntimeError):
    pass


def trim_sources(code):
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    return "".join(f"Vtrim{k} trim{k} 0 {'{vdd}' if (code >> k) & 1 else 0}\n" for k in range(6))


def core(corner, code=32, seed=None):
    """Models, cells, supplies, the bias cell and the trim pins."""
    return (
        f"impscf_ota bench\n{spice.header(corner, seed)}"
        + spice.cell_includes(["impscf_bias", "impscf_ota"])
        + f"Vdd vdd 0 {{vdd}}\nVdda vdda vdd 0\nVcm vcm 0 {VCM}\n"
        + "Xbias vdd 0 vcm ib it impscf_bias\n"
        + trim_sources(code)
    )


def ota(inn, inp, out):
    return f"Xota {inn} {inp} {out} ib it trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 impscf_ota\n"


def simulate(deck, name, wanted):
    workdir = WORK / name
    try:
        figures, _ = spice.run(deck, workdir=workdir)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from error
    missing = [key for key in wanted if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no figure for {', '.join(missing)} (see {workdir})")
    return figures


def follower_output(corner, code, seed=None, name="follower"):
    deck = core(corner, code, seed) + ota("out", "vcm", "out") + "Cload out 0 2p\n" + """
.control
op
let vout = v(out)
print vout
.endc
.end
"""
    return simulate(deck, name, ["vout"])["vout"]


def input_capacitance(corner):
    # Hold INN at AC ground through 1 F and bias it from OUT through 1 Tohm
    deck = core(corner) + ota("inn", "inp", "out") + """
Vinp inp 0 dc 0.9 ac 1
Rdc out inn 1e12
Cac inn vcm 1
Cload out 0 2p
.control
ac lin 1 100k 100k
let cin_ff = real(imag(-i(Vinp))/(2*pi*frequency)*1e15)
print cin_ff
.endc
.end
"""
    return simulate(deck, "cin", ["cin_ff"])["cin_ff"]


def input_noise(corner):
    # Drive INP from a separate VCM source so that the bias input stays quiet
    deck = core(corner) + ota("out", "inp", "out") + """
Vinp inp 0 dc 0.9 ac 1
Cload out 0 2p
.control
noise v(out) Vinp dec 10 10 10Meg
setplot noise1
let point_1k = real(frequency[20])
let point_100k = real(frequency[40])
let noise_1k_nv = real(inoise_spectrum[20])*1e9
let noise_100k_nv = real(inoise_spectrum[40])*1e9
print point_1k point_100k noise_1k_nv noise_100k_nv
.endc
.end
"""
    figures = simulate(deck, "noise", ["point_1k", "point_100k", "noise_1k_nv", "noise_100k_nv"])
    if abs(figures["point_1k"] / 1e3 - 1) > 1e-6 or abs(figures["point_100k"] / 1e5 - 1) > 1e-6:
        raise BenchError("noise: the frequency points are not at 1 kHz and 100 kHz")
    return figures


def open_loop(corner, vout):
    # Set OUT with a resistive inverting network and open it at INN for AC
    vref = 2 * VCM - vout
    deck = core(corner) + ota("inn", "vcm", "out") + f"""
Vref ref 0 {vref}
Rin ref mid 1e6
Rfb out mid 1e6
Rdc mid inn 1e12
Cac inn drive 1
Vdrive drive 0 dc 0 ac 1
Cload out 0 2p
.control
op
let out_v = v(out)
print out_v
ac dec 20 0.1 100Meg
let gain = abs(v(out)/v(inn))
let gain0_db = db(gain[0])
print gain0_db
.endc
.end
"""
    name = f"open_loop_{vout:.2f}".replace(".", "p")
    figures = simulate(deck, name, ["out_v", "gain0_db"])
    if abs(figures["out_v"] - vout) > 0.02:
        raise BenchError(f"{name}: output settled at {figures['out_v']:.3f} V, not {vout:.2f} V")
    return figures["gain0_db"]


def loop(corner, phase):
    net = PHASES[phase]
    # Middlebrook double injection at INN: Vinj in series, Iinj into the OTA side
    deck = core(corner) + ota("inn", "vcm", "out") + f"""
Cfb out fb {net['feedback']}
Csh fb vcm {net['shunt']}
Cload out 0 {net['load']}
Rdc out fb 1e12
Vinj inn fb dc 0 ac 1
Iinj 0 inn dc 0 ac 0
.control
op
let out_v = v(out)
print out_v
ac dec 40 1 1G
let tv = -v(fb)/v(inn)
let amp = abs(v(out)/v(inn))
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 40 1 1G
let ti = i(Vinj)/(1 - i(Vinj))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let adb = db(ac1.amp)
meas ac ugf when tdb=0 fall=1
meas ac phase_at_ugf find tph at=ugf
meas ac gbw when adb=0 fall=1
let loop_gain_db = tdb[0]
let ugf_hz = ugf
let gbw_hz = gbw
let pm_deg = 180 + phase_at_ugf
print loop_gain_db ugf_hz gbw_hz pm_deg
.endc
.end
"""
    figures = simulate(deck, phase, ["out_v", "loop_gain_db", "ugf_hz", "gbw_hz", "pm_deg"])
    if abs(figures["out_v"] - VCM) > 0.02:
        raise BenchError(f"{phase}: OUT sits at {figures['out_v']:.3f} V, not within 20 mV of VCM")
    return figures


def supply_and_headroom(corner, vout):
    vref = 2 * VCM - vout
    saves = []
    lets = []
    for index, (path, model) in enumerate(SATURATED):
        device = f"@m.xota.{path}.{model}"
        saves += [f"{device}[vds]", f"{device}[vdsat]"]
        lets.append(f"let margin{index} = abs({device}[vds]) - abs({device}[vdsat])")
    prints = "\n".join(f"print margin{index}" for index in range(len(SATURATED)))
    deck = core(corner) + ota("inn", "vcm", "out") + f"""
Vref ref 0 {vref}
Rin ref inn 1e6
Rfb out inn 1e6
Cload out 0 2p
.save v(out) i(Vdda) i(Vdd) {' '.join(saves)}
.control
op
let out_v = v(out)
let ota_ua = -i(Vdda)*1e6
let total_ua = -i(Vdd)*1e6
print out_v ota_ua total_ua
{chr(10).join(lets)}
{prints}
.endc
.end
"""
    name = f"headroom_{vout:.2f}".replace(".", "p")
    wanted = ["out_v", "ota_ua", "total_ua"] + [f"margin{index}" for index in range(len(SATURATED))]
    figures = simulate(deck, name, wanted)
    margins = {SATURATED[index][0]: figures[f"margin{index}"] for index in range(len(SATURATED))}
    return figures, margins


def line(name, value, unit, note=""):
    print(f"{name} = {value:.6g}  [{unit}, {SOURCE}{', ' + note if note else ''}]", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    name = parser.parse_args().corner
    corner = CORNERS[name]
    global WORK
    WORK = WORK / f"bench_{name}"
    WORK.mkdir(parents=True, exist_ok=True)
    print(f"impscf_ota at {corner}; every figure comes from the {SOURCE}", flush=True)

    # input capacitance
    print("running input capacitance at VCM", flush=True)
    line("cin_ff", input_capacitance(corner), "fF", "INP at 100 kHz with INN held")

    # input noise
    print("running input-referred noise", flush=True)
    figures = input_noise(corner)
    line("noise_1k_nv", figures["noise_1k_nv"], "nV/sqrt(Hz)", "unity follower, 1 kHz")
    line("noise_100k_nv", figures["noise_100k_nv"], "nV/sqrt(Hz)", "unity follower, 100 kHz")

    # offset over a fixed-seed mismatch run
    print(f"running offset, seeds {SEEDS.start} to {SEEDS.stop - 1}", flush=True)
    offsets = []
    for seed in SEEDS:
        offset = (follower_output(corner, 32, seed, f"offset_seed{seed}") - VCM) * 1e3
        offsets.append(offset)
        line(f"vos_seed{seed}_mv", offset, "mV", "unity follower, code 32")
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    line("vos_mean_mv", mean, "mV")
    line("vos_sigma_mv", sigma, "mV")

    # open-loop gain over the output range
    print("running open-loop gain over the output range", flush=True)
    for vout in (0.45, 0.9, 1.35):
        line(f"a0_db_at_{vout:.2f}".replace(".", "p"), open_loop(corner, vout), "dB", f"OUT at {vout} V")

    # loop gain in both phases
    for phase in PHASES:
        print(f"running {phase} loop gain", flush=True)
        figures = loop(corner, phase)
        line(f"{phase}_dc_loop_gain_db", figures["loop_gain_db"], "dB", "at 1 Hz")
        line(f"{phase}_ugf_hz", figures["ugf_hz"], "Hz", "loop gain crossover")
        line(f"{phase}_gbw_hz", figures["gbw_hz"], "Hz", "open-loop gain crossover, loaded")
        line(f"{phase}_pm_deg", figures["pm_deg"], "deg")

    # supply current and headroom
    print("running operating point and headroom", flush=True)
    worst = (math.inf, "", 0.0)
    for vout in (0.45, 0.9, 1.35):
        figures, margins = supply_and_headroom(corner, vout)
        device = min(margins, key=margins.get)
        if margins[device] < worst[0]:
            worst = (margins[device], device, vout)
        if vout == VCM:
            line("ota_current_ua", figures["ota_ua"], "uA", "OTA supply pin, IB excluded")
            line("total_current_ua", figures["total_ua"], "uA", "OTA with impscf_bias")
    line("headroom_mv", worst[0] * 1e3, "mV", f"least Vds - Vdsat, device {worst[1]} at OUT = {worst[2]} V")

    # trim step and range
    print("running trim codes 0, 31, 32, 33, 63", flush=True)
    out = {code: follower_output(corner, code, None, f"trim_code{code}") for code in (0, 31, 32, 33, 63)}
    line("trim_step_31_32_mv", (out[32] - out[31]) * 1e3, "mV", "OTA unity follower")
    line("trim_step_32_33_mv", (out[33] - out[32]) * 1e3, "mV", "OTA unity follower")
    line("trim_range_down_mv", (out[32] - out[0]) * 1e3, "mV", "code 32 to code 0")
    line("trim_range_up_mv", (out[63] - out[32]) * 1e3, "mV", "code 32 to code 63")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"ota_bench: {error}", file=sys.stderr)
        sys.exit(1)
