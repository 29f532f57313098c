#!/usr/bin/env python3
# Model fit against the transistors
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import blocks, cli, measure, model

SINE_AMPLITUDE_V = 0.4
SINE_HZ = 200.0
SINE_PERIODS = 16


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def table(rows):
    print(f"{'parameter':<24}{'value':>16}  block bench")
    for name, value, bench in rows:
        print(f"{name:<24}{value:>16}  {bench}", flush=True)


def fit(setup, folder, with_noise=True):
    """Run the block benches and build the model's parameters from them; the noise bench only if asked."""
    rows = []
    started = time.monotonic()

    # charge per volt that the array moves onto the held summing node
    print("array bench: held summing node, one array and clock generator for each level", flush=True)
    array = blocks.array_bench(setup, folder / "array")
    measured = blocks.array_capacitors(array["points"], array["phase1_c"], array["phase2_c"])
    netlist, wiring, units, counts = array["capacitors"], array["wiring_f"], array["units_f"], array["unit_counts"]
    checks = {}
    for part, axis in (("C2", "VIN, whole cycle"), ("C3", "VOUT, whole cycle"), ("CA", "VOUT, phase 2")):
        checks[f"{part.lower()}_array_vs_netlist_pct"] = 100 * (measured[part] / netlist[part] - 1)
        rows.append((part, f"{1e15 * measured[part]:.2f} fF",
                     f"array: charge per volt of {axis}; netlist {1e15 * netlist[part]:.2f} fF "
                     f"({counts[part]} units at {1e15 * units[part] / counts[part]:.3f} fF + "
                     f"{1e15 * wiring[part]:.2f} fF of wiring), "
                     f"{checks[f'{part.lower()}_array_vs_netlist_pct']:+.3f} %"))
    rows.append(("Cb", f"{1e15 * netlist['Cb']:.2f} fF", "netlist: wiring from b to fixed nets"))
    rows.append(("Cx", f"{1e15 * netlist['Cx']:.2f} fF", "netlist: wiring from VX to fixed nets"))
    slopes = measured["slopes"]
    rows.append(("phase 1 per volt", f"{1e15 * slopes['phase1_per_vin']:.2f} {1e15 * slopes['phase1_per_vout']:.2f} fF",
                 "array: charge onto the array per volt of VIN and of VOUT, S3 closed"))
    rows.append(("phase 2 per volt", f"{1e15 * slopes['phase2_per_vin']:.2f} {1e15 * slopes['phase2_per_vout']:.2f} fF",
                 "array: the same with S3 open, VOUT back to VCM"))
    charge_c, charge_s1, charge_s5 = measured["q0"], measured["charge_s1"], measured["charge_s5"]
    rows.append(("q0", f"{1e18 * charge_c:+.2f} aC", "array: switch charge on the held summing node, VIN = VOUT = VCM"))
    rows.append(("q(S1) x^2, x^3", " ".join(f"{1e18 * value:+.2f}" for value in charge_s1) + " aC/V^k",
                 "array: charge against VIN beyond C2"))
    rows.append(("q(S5) u^2, u^3", " ".join(f"{1e18 * value:+.2f}" for value in charge_s5) + " aC/V^k",
                 "array: charge against VOUT beyond C3"))
    points = np.asarray(array["points"])
    on_input = np.isclose(points[:, 1], model.VCM_V)
    on_output = np.isclose(points[:, 0], model.VCM_V)
    steps = np.asarray(array["steps_v"])
    rows.append(("S1 step on a2", f"{1e3 * steps[on_input, 0].min():+.2f}..{1e3 * steps[on_input, 0].max():+.2f} mV",
                 f"array: as S1 opens, {1e9 * array['s3_lead_s']:.1f} ns after S3, over VIN 0.5 to 1.3 V"))
    rows.append(("S5 step on a3", f"{1e3 * steps[on_output, 1].min():+.2f}..{1e3 * steps[on_output, 1].max():+.2f} mV",
                 "array: as S5 opens, over VOUT 0.5 to 1.3 V"))
    print(f"array bench done after {time.monotonic() - started:.0f} s", flush=True)

    # OTA gain against output level, and offset
    print("OTA bench: open-loop gain at seven output levels, follower offset at code 32", flush=True)
    ota = blocks.ota_bench(setup, folder / "ota")
    rows.append(("A(VOUT)", f"{20 * np.log10(min(ota['gain'])):.1f}..{20 * np.log10(max(ota['gain'])):.1f} dB",
                 "ota: gain at 0.45 to 1.35 V out, 0.1 Hz, " + ", ".join(f"{gain:.0f}" for gain in ota["gain"])))
    rows.append(("Vos", f"{1e3 * ota['offset_v']:+.4f} mV", "ota: follower at code 32, OTA input-referred"))
    print(f"OTA bench done after {time.monotonic() - started:.0f} s", flush=True)

    # OTA noise
    spectrum = {"frequency_hz": [], "density": [], "flicker": []}
    if with_noise:
        print("noise bench: .noise of the OTA and bias in the phase 1 network", flush=True)
        spectrum = blocks.ota_noise(setup, folder / "noise")
        density = np.sqrt(np.interp(1e5, spectrum["frequency_hz"], spectrum["density"]))
        rows.append(("OTA noise", f"{1e9 * density:.2f} nV/rtHz",
                     "noise: input-referred at 100 kHz, from .noise (an estimate)"))
        print(f"noise bench done after {time.monotonic() - started:.0f} s", flush=True)
    rows.append(("temperature", f"{blocks.temperature_of(setup):g} C", "header: for the kT/C terms"))

    parameters = model.Parameters(
        c2=measured["C2"], c3=measured["C3"], ca=measured["CA"], cb=netlist["Cb"], cx=netlist["Cx"],
        gain_levels_v=list(ota["levels_v"]), gain=list(ota["gain"]), offset_v=ota["offset_v"],
        charge_c=charge_c, charge_s1=charge_s1, charge_s5=charge_s5, temp_c=blocks.temperature_of(setup),
        noise_frequency_hz=list(spectrum["frequency_hz"]), noise_density=list(spectrum["density"]),
        noise_flicker=list(spectrum["flicker"]),
        sources={"c2": "array", "c3": "array", "ca": "array", "cb": "netlist", "cx": "netlist",
                 "gain": "ota", "offset_v": "ota", "charge": "array", "noise": "noise" if with_noise else "none"})
    table(rows)

    print("array against netlist: " + ", ".join(f"{part} {checks[f'{part.lower()}_array_vs_netlist_pct']:+.3f} %"
                                              for part in ("C2", "C3", "CA")), flush=True)
    charges = {"points": [list(point) for point in array["points"]], "phase1_c": array["phase1_c"],
               "phase2_c": array["phase2_c"], "netlist_f": {part: netlist[part] for part in ("C2", "C3", "CA")}}
    return parameters, checks, charges, time.monotonic() - started


def ideal_step(parameters, before=blocks.STEP_BEFORE, after=blocks.STEP_AFTER, step_v=blocks.STEP_V):
    """Gain and pole of the model's step on the input samples of an ideal transistor step."""
    # the sample of cycle `before` still sees VCM, as the step edge follows it
    signal_in = np.concatenate([np.zeros(before + 1), np.full(after, step_v)])
    output = model.run(parameters, signal_in, start=model.settled(parameters))
    return measure.step_response(output[:before], output[before:], model.VCM_V, model.VCM_V + step_v)


def model_gain(setup, folder):
    """The model's DC gain from the array and OTA benches alone, on an ideal input step."""
    print(f"model gain on {setup.corner}, blocks from the {setup.source}", flush=True)
    try:
        parameters, _, _, fit_seconds = fit(setup, folder, with_noise=False)

        predicted = ideal_step(parameters)
    except (blocks.BenchError, measure.MeasurementError, model.ModelError) as error:
        fail(str(error))
    print(f"model step: pole {predicted['pole']:.6f}, {measure.pole_to_hz(predicted['pole']):.1f} Hz, "
          f"gain {predicted['gain']:.5f}, closed form {model.dc_gain(parameters):.5f}, "
          f"blocks in {fit_seconds:.0f} s")
    print(f"gain_model = {predicted['gain']:.5f}")
    print(f"pole_model = {predicted['pole']:.7f}")


def main():
    # The gain mode reruns for the S6 fault at every corner, so it leaves out the noise
    # bench and the transistor step, which its figure does not use.
    gain_only = sys.argv[1:2] == ["gain"]
    if gain_only:
        del sys.argv[1]
    setup, corner = cli.setup("Fit the channel's model from block benches and compare it with a transistor step.",
                              "model")
    if gain_only:
        setup.folder.mkdir(parents=True, exist_ok=True)
        model_gain(setup, setup.folder)
        return
    folder = setup.folder
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model bench on {setup.corner}, blocks from the {setup.source}", flush=True)

    try:
        parameters, checks, charges, fit_seconds = fit(setup, folder)

        # transistor step
        print(f"step bench: whole channel, {blocks.STEP_BEFORE} + {blocks.STEP_AFTER} periods, "
              f"{blocks.STEP_V:g} V step through 10 kohm", flush=True)
        started = time.monotonic()
        step = blocks.channel_step(setup, folder / "step")
        before = step["before"]
        transistors = measure.step_response(step["vout"][:before], step["vout"][before:],
                                            float(np.mean(step["vin"][:before])),
                                            float(np.mean(step["vin"][-10:])))
        print(f"step bench done after {time.monotonic() - started:.0f} s", flush=True)
    except (blocks.BenchError, measure.MeasurementError, model.ModelError) as error:
        fail(str(error))

    # model step on the transistors' own input samples
    signal_in = step["vin"] - model.VCM_V
    try:
        output = model.run(parameters, signal_in, start=model.settled(parameters, float(signal_in[0])))
        predicted = measure.step_response(output[:before], output[before:], float(np.mean(step["vin"][:before])),
                                          float(np.mean(step["vin"][-10:])))
        per_period, _, sine_out = model.sine(parameters, SINE_AMPLITUDE_V, SINE_HZ, SINE_PERIODS)
        thd = model.thd_db(sine_out, per_period)
    except (measure.MeasurementError, model.ModelError) as error:
        fail(f"model: {error}")

    corner_transistors = measure.pole_to_hz(transistors["pole"])
    corner_model = measure.pole_to_hz(predicted["pole"])
    error_pct = 100 * (corner_model / corner_transistors - 1)
    print(f"transistor step ({setup.source}): pole {transistors['pole']:.6f}, {corner_transistors:.1f} Hz, "
          f"gain {transistors['gain']:.5f}, fit {1e6 * transistors['fit_rms']:.2f} uV rms")
    print(f"model step: pole {predicted['pole']:.6f}, {corner_model:.1f} Hz, gain {predicted['gain']:.5f}; "
          f"about VCM the model's pole is {model.pole(parameters):.6f}, the capacitor ratio's "
          f"{model.ideal_pole(parameters):.6f}")
    print(f"model sine: {2 * SINE_AMPLITUDE_V:g} Vpp at {SINE_HZ:g} Hz, {SINE_PERIODS} periods after 2 to settle, "
          f"harmonics 2 to {model.THD_HARMONICS}, no noise")
    print(f"pole_transistors = {transistors['pole']:.7f}")
    print(f"pole_model = {predicted['pole']:.7f}")
    print(f"f_corner_transistors_hz = {corner_transistors:.2f}")
    print(f"f_corner_model_hz = {corner_model:.2f}")
    print(f"gain_transistors = {transistors['gain']:.5f}")
    print(f"gain_model = {predicted['gain']:.5f}")
    for part in ("c2", "c3", "ca"):
        print(f"{part}_array_ff = {1e15 * getattr(parameters, part):.3f}")
    for name, value in checks.items():
        print(f"{name} = {value:.4f}")
    print(f"pole_signed_error_pct = {error_pct:.4f}")
    print(f"pole_error_pct = {abs(error_pct):.4f}")
    print(f"thd_db = {thd:.2f}")

    # keep the run's record beside it
    record = {"corner": setup.corner, "source": setup.source, "fit_seconds": fit_seconds,
              "transistors": {"vin": list(step["vin"]), "vout": list(step["vout"]), "before": before,
                              "pole": transistors["pole"], "gain": transistors["gain"]},
              "model_step": {"vout": list(output + model.VCM_V), "pole": predicted["pole"], "gain": predicted["gain"]},
              "pole_error_pct": error_pct, "thd_db": thd, "checks": checks}
    model.save(parameters, folder / "parameters.json", record)
    (folder / "array_charges.json").write_text(json.dumps(
        {"generator": "benches/model.py", "corner": setup.corner, "source": setup.source, **charges}, indent=1) + "\n")
    print(f"parameters and step records in {folder / 'parameters.json'}")


if __name__ == "__main__":
    main()
