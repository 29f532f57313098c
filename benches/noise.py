#!/usr/bin/env python3
# Output noise estimate of the channel
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import decks, noise, spice

CORNERS = {"tt": (1.8, 27.0), "ss": (1.62, -40.0), "ff": (1.98, 85.0)}
CELLS = ["impscf_bias", "impscf_ota", "impscf_sc"]
VCM_V = 0.9
OP_WINDOW_V = 0.020
LOWEST_HZ = 1.0
HIGHEST_HZ = 1e9
REFERENCE_HZ = 1e3
AMPLIFIER = ("xota", "xbias")
SWITCHES = "xsc"
WIRES = ROOT / "cells" / "impscf_wires.spice"

DECK = """* impscf OTA noise in the phase 1 network
.include {header}
.include {netlist}
{trimdac}
.include {wires}
* KLU breaks .noise, so the default sparse solver is kept.
* ngspice puts gmin across every junction, and the ten or so on VX and b add up to
* a 100 Gohm leak that lifts the noise gain below 10 Hz, so gmin is lowered.
.options sparse gmin=1e-15

* supply and sources
* The sources' own noise is not the channel's, so their resistors are noiseless.
VDD vdd 0 {{vdd}}
VSS vss 0 0
VCMSRC vcm_src 0 {vcm}
RCM vcm_src vcm 1k noisy=0
VINSRC vin_src 0 {vcm}
RIN vin_src vin 10k noisy=0

* phase 1 held at DC
VP1 p1 0 {{vdd}}
VP1B p1b 0 0
VP1D p1d 0 {{vdd}}
VP1DB p1db 0 0
VP2 p2 0 0
VP2B p2b 0 {{vdd}}
VP2D p2d 0 0
VP2DB p2db 0 {{vdd}}

* trim at mid-code
VT5 trim5 0 {{vdd}}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

* channel blocks with their loads
xbias vdd vss vcm ib it impscf_bias
xota vx inp vout ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd vss impscf_ota
xsc vin vcm vx vout p1 p1b p1d p1db p2 p2b p2d p2db vdd vss impscf_sc
CLOAD vout 0 2p
xwires vx vout vin ib it p1 p1b p1d p1db p2 p2b p2d p2db vss impscf_wires

* noise input in series with the OTA's non-inverting input
VNS inp vcm dc 0 ac 1

* bench-only DC path from VOUT to VX
* VX has no DC path in either phase. At 1e12 H the inductor resonates with the feedback
* capacitors near 0.08 Hz, below the sweep.
LDC vout vx 1e12

.control
op
let vout_op_v = v(vout)
let vx_op_v = v(vx)
let vcm_op_v = v(vcm)
let c2_ff = 1e15 * ({c2_sum})
let c3_ff = 1e15 * ({c3_sum})
let ca_ff = 1e15 * ({ca_sum})
print vout_op_v vx_op_v vcm_op_v c2_ff c3_ff ca_ff
noise v(vout) vns dec 20 {lowest} {highest} 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
"""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def trimdac_include(netlist):
    """The DAC's own file, unless the netlist already defines it."""
    if re.search(r"^\s*\.subckt\s+impscf_trimdac\b", netlist_text(netlist), re.I | re.M):
        return ""
    path = spice.CELLS / "impscf_trimdac.spice"
    if not path.is_file():
        fail(f"{path} is missing")
    return f".include {path}\n"


def corner_setup():
    """Header, netlist, folder and temperature from signoff, or from --corner when run by hand."""
    if os.environ.get("SIGNOFF_HEADER"):
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            fail(f"{', '.join(missing)} unset")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not Path(os.environ[name]).is_file():
                fail(f"{name} names no file: {os.environ[name]}")
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            fail(f"SIGNOFF_TEMP is not a number: {os.environ['SIGNOFF_TEMP']!r}")
        label = os.environ.get("SIGNOFF_CORNER", "signoff corner")
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), \
            Path(os.environ["SIGNOFF_DIR"]), temp, label

    parser = argparse.ArgumentParser(description="Estimate the integrated output noise of the channel.")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    vdd, temp = CORNERS[arguments.corner]
    corner = spice.Corner(arguments.corner, vdd, temp)
    folder = Path(arguments.folder or ROOT / "build" / "noise" / arguments.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the header and the cells as signoff would
    for name in CELLS:
        if not (spice.CELLS / f"{name}.spice").is_file():
            fail(f"cells/{name}.spice is missing")
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(spice.cell_includes(CELLS))
    return header, netlist, folder, temp, str(corner)


def netlist_text(path, depth=3):
    """A netlist with the files that it includes, for reading the cells that it defines."""
    text = path.read_text()
    if depth == 0:
        return text
    for name in re.findall(r"^\s*\.include\s+(\S+)", text, re.I | re.M):
        included = path.parent / name.strip("'\"")
        if included.is_file():
            text += "\n" + netlist_text(included, depth - 1)
    return text


def capacitance_sum(names):
    return " + ".join(f"@c.xsc.{name}.c1[capacitance]" for name in names)


def at(freq, values, point):
    return float(np.exp(np.interp(np.log(point), np.log(freq), np.log(values))))


def main():
    header, netlist, folder, temp, label = corner_setup()
    try:
        source = decks.netlist_source(netlist_text(netlist)) if os.environ.get("SIGNOFF_HEADER") else "schematic"
    except ValueError as error:
        fail(str(error))
    print(f"noise estimate on {label}, blocks from the {source}", flush=True)
    try:
        units = noise.array_capacitors(netlist_text(netlist))
    except noise.SpectrumError as error:
        fail(str(error))

    # Run the operating point and .noise
    deck = DECK.format(
        header=header.resolve(),
        netlist=netlist.resolve(),
        trimdac=trimdac_include(netlist),
        wires=WIRES,
        vcm=VCM_V,
        c2_sum=capacitance_sum(units["C2"]),
        c3_sum=capacitance_sum(units["C3"]),
        ca_sum=capacitance_sum(units["CA"]),
        lowest=LOWEST_HZ,
        highest=HIGHEST_HZ,
    )
    raw = folder / "noise.raw"
    raw.unlink(missing_ok=True)
    print("running .noise of the OTA and bias in the phase 1 network", flush=True)
    try:
        figures, _ = spice.run(deck, workdir=folder, keep="noise.sp")
    except (spice.SimulationError, OSError) as error:
        fail(str(error))

    # Check the bias point
    for name in ("vout_op_v", "vx_op_v", "vcm_op_v", "c2_ff", "c3_ff", "ca_ff"):
        if name not in figures:
            fail(f"operating point figure {name} missing from the log")
    vout = figures["vout_op_v"]
    offset = vout - figures["vcm_op_v"]
    verdict = "pass" if abs(offset) <= OP_WINDOW_V and abs(figures["vcm_op_v"] - VCM_V) < 1e-3 else "FAIL"
    print(f"operating point check with the bench-only DC path: OUT {vout:.4f} V, VX {figures['vx_op_v']:.4f} V, "
          f"VCM {figures['vcm_op_v']:.4f} V, OUT - VCM {1e3 * offset:+.2f} mV "
          f"(window {1e3 * OP_WINDOW_V:g} mV): {verdict}", flush=True)
    print(f"vout_op_v = {vout:.5f}")
    if verdict != "pass":
        fail(f"OUT sits {1e3 * offset:+.1f} mV from VCM. The OTA is not biased as in use.")

    # Read the per-device densities
    try:
        vectors = noise.read_raw(raw)
        devices = noise.device_densities(vectors)
    except noise.SpectrumError as error:
        fail(f"{raw.name}: {error}")
    for name in ("frequency", "inoise_spectrum"):
        if name not in vectors:
            fail(f"{raw.name} has no {name}")
    freq = vectors["frequency"]
    print(f"{raw.name}: {freq.size} points from {freq[0]:g} to {freq[-1]:g} Hz, {len(devices)} noisy devices",
          flush=True)

    # Check that the poly resistors make noise
    resistors = [name for name in devices if name.startswith("r.") and noise.instance_of(name) in AMPLIFIER]
    silent = noise.silent_resistors({name: devices[name] for name in resistors})
    if not resistors:
        fail("no poly resistor of the OTA or bias appears in .noise, so the kit's resistors are silent")
    if silent:
        fail(f"poly resistors without noise in .noise: {', '.join(silent)}")
    loudest = max(resistors, key=lambda name: at(freq, devices[name][0], 1e6))
    print(f"poly resistors: all {len(resistors)} of the OTA and bias make noise in .noise, loudest {loudest} "
          f"with {1e9 * np.sqrt(at(freq, devices[loudest][0], 1e6)):.2f} nV/rtHz at OUT at 1 MHz", flush=True)

    # Split the amplifier from the switches
    groups = {}
    for name, (total, flicker) in devices.items():
        groups.setdefault(noise.instance_of(name), []).append((total, flicker))
    strays = sorted(set(groups) - set(AMPLIFIER) - {SWITCHES})
    if strays:
        fail(f"noise from outside the OTA, bias and switches: {', '.join(strays)}")
    if any(name not in groups for name in AMPLIFIER):
        fail("the OTA or the bias makes no noise in .noise")
    amplifier = sum(total for name in AMPLIFIER for total, _ in groups[name])
    amplifier_flicker = sum(flicker for name in AMPLIFIER for _, flicker in groups[name])
    switches = sum(total for total, _ in groups.get(SWITCHES, [])) + np.zeros(freq.size)
    share = np.trapezoid(switches, freq) / np.trapezoid(amplifier + switches, freq)
    print(f"switch noise in the static network: {share:.1%} of the output power, left out because "
          f"the model's kT/C terms count it", flush=True)

    # Refer the amplifier's output density to the OTA input
    # Dividing by the in-band noise gain, rather than taking inoise, keeps the closed-loop
    # roll-off that limits how much thermal noise is sampled.
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not np.all(np.isfinite(gain)):
        fail(f"{raw.name} holds a zero or NaN input density")
    reference = np.interp(np.log(REFERENCE_HZ), np.log(freq), gain)
    c2, c3, ca = (1e-15 * figures[name] for name in ("c2_ff", "c3_ff", "ca_ff"))
    ideal = 1 + c2 / (ca + c3)
    print(f"phase 1 noise gain: {reference:.4f} at {REFERENCE_HZ:g} Hz, {gain[0]:.4f} at {freq[0]:g} Hz, "
          f"{ideal:.4f} from the capacitors alone", flush=True)
    print(f"noise_gain = {reference:.5f}")
    if not ideal - 0.01 < reference < 1.5:
        fail(f"noise gain {reference:.4f} is outside what the feedback network allows")
    if abs(gain[0] / reference - 1) > 0.01:
        fail("noise gain is not flat down to the lowest frequency. The DC path or a leak loads the feedback network.")
    density = amplifier / reference**2
    flicker_density = amplifier_flicker / reference**2

    # Combine the parts
    print(f"array from the simulation: C2 {1e15 * c2:.1f} fF, C3 {1e15 * c3:.1f} fF, CA {1e15 * ca:.1f} fF",
          flush=True)
    if not (0.5 < c2 / c3 < 2 and 5 < ca / c3 < 80):
        fail("C2, C3 and CA are not in the channel's ratios")
    try:
        parts = noise.estimate(freq, density, flicker_density, temp, c2=c2, c3=c3, ca=ca)
    except noise.SpectrumError as error:
        fail(f"noise spectrum: {error}")
    microvolts = {name: 1e6 * value for name, value in parts.items()}
    if not all(np.isfinite(value) and value > 0 for value in microvolts.values()):
        fail("a noise part is not a positive number")

    # Keep the densities and drop the raw file, which holds every device's spectrum
    np.savetxt(folder / "noise_density.csv",
               np.column_stack([freq, np.sqrt(amplifier), np.sqrt(switches), np.sqrt(density),
                                np.sqrt(flicker_density)]),
               delimiter=",",
               header="frequency_hz,amplifier_out_v_rthz,switches_out_v_rthz,amplifier_input_v_rthz,"
                      "flicker_input_v_rthz")
    raw.unlink()

    for point in (1e3, 100e3, 1e6, 10e6):
        print(f"OTA and bias, input-referred in phase 1 at {point:g} Hz: {1e9 * np.sqrt(at(freq, density, point)):.2f} "
              f"nV/rtHz, of which 1/f {1e9 * np.sqrt(at(freq, np.maximum(flicker_density, 1e-40), point)):.2f}",
              flush=True)

    print("The total is an estimate, because ngspice has no periodic noise analysis and its devices are silent "
          "in transient.")
    print("ota_uvrms (broadband) and flicker_uvrms (1/f) take the density of the OTA and its bias from ngspice "
          f".noise of the {source} at this corner, from 1 Hz to 1 GHz. The model's offset path (gain 2 at DC, "
          f"{float(noise.offset_gain(noise.FS / 2, c2, c3, ca)):.3f} at fs/2) and its folding at 256 kHz carry it "
          "to the output samples.")
    print(f"ktc_uvrms is from the model alone, the sampled kT/C closed form 2kT(C2+C3)/(C3(2CA+C3)) at {temp:g} C "
          "(4kT/(41 C) for C2 = C3 = C and CA = 20 C).")
    print("out_uvrms is the root-sum-square of the three parts over 0 to 128 kHz.")
    print(f"c2_ff = {1e15 * c2:.3f}")
    print(f"c3_ff = {1e15 * c3:.3f}")
    print(f"ca_ff = {1e15 * ca:.2f}")
    print(f"ota_uvrms = {microvolts['ota']:.3f}")
    print(f"flicker_uvrms = {microvolts['flicker']:.3f}")
    print(f"ktc_uvrms = {microvolts['ktc']:.3f}")
    print(f"out_uvrms = {microvolts['out']:.3f}")


if __name__ == "__main__":
    main()
