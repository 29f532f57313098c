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

from impscf import noise, spice

CORNERS = {"tt": (1.8, 27.0), "ss": (1.62, -40.0), "ff": (1.98, 85.0)}
VCM_V = 0.9
OP_WINDOW_V = 0.020
UNIT_SIDE_UM = 6.92
C2_UNITS = 2
FEEDBACK_UNITS = 42
LOWEST_HZ = 1.0
HIGHEST_HZ = 1e9
REFERENCE_HZ = 1e3

DECK = """* impscf OTA noise in the phase 1 network
.include {header}
.include {netlist}
{trimdac}
* KLU breaks .noise, so the default sparse solver is kept
.options sparse

* supply and reference
VDD vdd 0 {{vdd}}
VCMSRC vcm_src 0 dc {vcm} ac 1
* The reference's own noise is not the OTA's, so its source resistance is noiseless
RCM vcm_src vcm 1k noisy=0

* trim at mid-code
VT5 trim5 0 {{vdd}}
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

* amplifier and its reference
XBIAS vdd 0 vcm ib it impscf_bias
XOTA inn vcm out ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 impscf_ota

* phase 1 feedback, CA and C3 from OUT to INN, C2 to ground
{capacitors}
CLOAD out 0 2p

* bench-only DC path from OUT to INN
* INN has no DC path in the channel. At 1e12 H the inductor resonates with the feedback
* capacitors near 0.08 Hz, below the sweep; 1e6 H would put the resonance at 76 Hz.
LDC out inn 1e12

.control
op
let vout_op_v = v(out)
let vinn_op_v = v(inn)
let vcm_op_v = v(vcm)
let c2_ff = 1e15 * ({c2_sum})
print vout_op_v vinn_op_v vcm_op_v c2_ff
noise v(out) vcmsrc dec 20 {lowest} {highest} 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
"""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def capacitor_lines():
    lines = []
    for index in range(FEEDBACK_UNITS):
        lines.append(f"XCF{index} inn out sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIDE_UM} l={UNIT_SIDE_UM}")
    for index in range(C2_UNITS):
        lines.append(f"XC2{index} inn 0 sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIDE_UM} l={UNIT_SIDE_UM}")
    return "\n".join(lines)


def trimdac_include(netlist):
    """The DAC's own file, unless the netlist already defines it."""
    if re.search(r"^\s*\.subckt\s+impscf_trimdac\b", netlist.read_text(), re.I | re.M):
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
    cells = ["impscf_bias", "impscf_ota"]
    for name in cells:
        if not (spice.CELLS / f"{name}.spice").is_file():
            fail(f"cells/{name}.spice is missing")
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text(spice.cell_includes(cells))
    return header, netlist, folder, temp, str(corner)


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, by name."""
    if not path.is_file():
        fail(f"ngspice wrote no {path.name}")
    text = path.read_text()
    head, _, values = text.partition("Values:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not values or not count or not points:
        fail(f"{path.name} is not an ngspice ASCII raw file")
    count, points = int(count[1]), int(points[1])
    names = [line.split()[1] for line in head.partition("Variables:\n")[2].strip().splitlines()]
    tokens = values.split()
    if len(names) != count or len(tokens) != points * (count + 1):
        fail(f"{path.name} holds {len(tokens)} values, {points * (count + 1)} expected")
    table = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
    return dict(zip(names, table.T))


def main():
    header, netlist, folder, temp, label = corner_setup()
    print(f"noise estimate on {label}, OTA from the schematic", flush=True)

    # Run the operating point and .noise
    deck = DECK.format(
        header=header.resolve(),
        netlist=netlist.resolve(),
        trimdac=trimdac_include(netlist),
        vcm=VCM_V,
        capacitors=capacitor_lines(),
        c2_sum=" + ".join(f"@c.xc2{index}.c1[capacitance]" for index in range(C2_UNITS)),
        lowest=LOWEST_HZ,
        highest=HIGHEST_HZ,
    )
    raw = folder / "noise.raw"
    raw.unlink(missing_ok=True)
    try:
        figures, _ = spice.run(deck, workdir=folder, keep="noise.sp")
    except (spice.SimulationError, OSError) as error:
        fail(str(error))

    # Check the bias point
    for name in ("vout_op_v", "vinn_op_v", "vcm_op_v", "c2_ff"):
        if name not in figures:
            fail(f"operating point figure {name} missing from the log")
    vout = figures["vout_op_v"]
    print(f"operating point: OUT {vout:.4f} V, INN {figures['vinn_op_v']:.4f} V, VCM {figures['vcm_op_v']:.4f} V",
          flush=True)
    print(f"vout_op_v = {vout:.5f}")
    if abs(vout - VCM_V) > OP_WINDOW_V:
        fail(f"OUT sits at {vout:.4f} V, more than {1e3 * OP_WINDOW_V:g} mV from VCM. The OTA is not biased as in use.")

    # Read the densities
    vectors = read_raw(raw)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            fail(f"{raw.name} has no {name}")
    freq = vectors["frequency"]
    output = vectors["onoise_spectrum"] ** 2
    flicker_names = [name for name in vectors if name.startswith("onoise") and name.endswith("1overf")]
    if not flicker_names:
        fail(f"{raw.name} has no per-device 1/f densities")
    flicker = sum(vectors[name] ** 2 for name in flicker_names)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(gain)) and np.all(np.isfinite(flicker))):
        fail(f"{raw.name} holds NaN or infinite densities")

    # Refer the output density to the OTA input
    # Dividing by the in-band noise gain, rather than taking inoise, keeps the closed-loop
    # roll-off that limits how much thermal noise is sampled.
    reference = np.interp(np.log(REFERENCE_HZ), np.log(freq), gain)
    lowest = gain[0]
    print(f"phase 1 noise gain: {reference:.4f} at {REFERENCE_HZ:g} Hz, {lowest:.4f} at {freq[0]:g} Hz", flush=True)
    if not 1.0 + 0.5 * C2_UNITS / FEEDBACK_UNITS < reference < 2.0:
        fail(f"noise gain {reference:.4f} is outside what C2 and the feedback capacitors allow")
    if abs(lowest / reference - 1) > 0.01:
        fail("noise gain is not flat down to the lowest frequency. The DC path loads the feedback network.")
    density = output / reference**2
    flicker_density = flicker / reference**2

    # Combine the parts
    c2 = 1e-15 * figures["c2_ff"]
    if not 150e-15 < c2 < 260e-15:
        fail(f"C2 reads {1e15 * c2:g} fF, not two unit capacitors")
    try:
        parts = noise.estimate(freq, density, flicker_density, temp, c2=c2, c3=c2, ca=20 * c2)
    except noise.SpectrumError as error:
        fail(f"noise spectrum: {error}")
    microvolts = {name: 1e6 * value for name, value in parts.items()}
    if not all(np.isfinite(value) and value > 0 for value in microvolts.values()):
        fail("a noise part is not a positive number")

    # Keep the densities and drop the raw file, which holds every device's spectrum
    np.savetxt(folder / "noise_density.csv", np.column_stack([freq, vectors["inoise_spectrum"], np.sqrt(density),
                                                             np.sqrt(flicker_density)]),
               delimiter=",", header="frequency_hz,input_v_rthz,sampled_input_v_rthz,flicker_input_v_rthz")
    raw.unlink()

    input_density = vectors["inoise_spectrum"]
    for point in (1e3, 100e3, 1e6):
        value = np.exp(np.interp(np.log(point), np.log(freq), np.log(input_density)))
        print(f"OTA input-referred density at {point:g} Hz: {1e9 * value:.2f} nV/rtHz", flush=True)

    print("These figures are an estimate, because ngspice has no periodic noise analysis.")
    print("ota_uvrms (broadband) and flicker_uvrms (1/f) take the OTA density from ngspice .noise of the schematic "
          "at this corner. The model's offset path (gain 2 at DC) and its sampling at 256 kHz carry it to the output.")
    print(f"ktc_uvrms is the model's sampled kT/C closed form 2kT(C2+C3)/(C3(2CA+C3)) "
          f"at {temp:g} C, with C2 = C3 = {1e15 * c2:.1f} fF and CA = 20 C2.")
    print("out_uvrms is the root-sum-square of the three parts, integrated from 1 Hz to 128 kHz.")
    print(f"c2_ff = {1e15 * c2:.3f}")
    print(f"ota_uvrms = {microvolts['ota']:.3f}")
    print(f"flicker_uvrms = {microvolts['flicker']:.3f}")
    print(f"ktc_uvrms = {microvolts['ktc']:.3f}")
    print(f"out_uvrms = {microvolts['out']:.3f}")


if __name__ == "__main__":
    main()
