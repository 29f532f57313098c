"""Block benches that give the model its parameters."""

import importlib.util
import re

import numpy as np

from impscf import channel, decks, measure, noise, offset, spice

VCM_V = decks.VCM_V
OUTPUT_LEVELS_V = (0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35)
INPUT_LEVELS_V = (0.5, 0.7, 0.9, 1.1, 1.3)
ARRAY_OUTPUT_LEVELS_V = (0.5, 0.7, 1.1, 1.3)
CHARGE_CYCLES = (1, 2)
STEADY_CHARGE_C = 0.05e-15
CHARGE_SCALE_F = 1e-12
VOUT_EDGE_PHASE = 0.125
VOUT_EDGE_S = 20e-9
CHARGE_DEGREE = 3
STEP_BEFORE = 10
STEP_AFTER = 40
STEP_V = 0.2
INJECTION_PROBE_S = (3e-9, 3e-9)

# The array's parasitics that hang on b and VX, by the net at their other end. Couplings
# between b, VX, a2, a3 and VOUT are left to the units that they parallel.
FIXED_NETS = {"vss", "vdd", "vcm", "vin", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db"}


class BenchError(RuntimeError):
    pass


def trimdac_include(netlist):
    if re.search(r"^\s*\.subckt\s+impscf_trimdac\b", netlist, re.I | re.M):
        return ""
    return f".include {spice.CELLS / 'impscf_trimdac.spice'}\n"


def supply_of(setup):
    try:
        return offset.supply_of(setup)
    except ValueError as error:
        raise BenchError(str(error)) from error


def temperature_of(setup):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)\s*$", setup.header, re.M)
    if not match:
        raise BenchError("the header gives no .temp line")
    return float(match[1])


def simulate(deck, folder, name, wanted):
    """Run a deck and return its figures, refusing any that is missing or not finite."""
    try:
        figures, log = spice.run(deck, workdir=folder, keep=f"{name}.sp")
    except spice.SimulationError as error:
        raise BenchError(f"{name}: {error}") from error
    missing = [key for key in wanted if key not in figures or not np.isfinite(figures[key])]
    if missing:
        raise BenchError(f"{name}: no figure for {', '.join(missing[:5])} (see {folder / (name + '.log')})")
    return figures, log


# capacitors of the simulated array


def array_body(netlist, cell="impscf_sc"):
    body = re.search(rf"^\s*\.subckt\s+{cell}\b.*?$(.*?)^\s*\.ends\b", netlist, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"the netlist defines no {cell}")
    return body[1]


def plain_capacitors(netlist):
    """Plain C elements of the array (extracted wiring), as ((node, node), farads)."""
    found = []
    for line in array_body(netlist).splitlines():
        match = re.match(r"\s*(c\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([fpna]?)\s*$", line, re.I)
        if match:
            scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[match[5].lower()]
            found.append(((match[2].lower(), match[3].lower()), float(match[4]) * scale))
    return found


def capacitor_plan(netlist):
    """Unit names of C2, C3 and CA and the wiring that adds to each part, read from the netlist."""
    try:
        units = noise.array_capacitors(netlist)
    except noise.SpectrumError as error:
        raise BenchError(str(error)) from error
    wiring = {"C2": 0.0, "C3": 0.0, "CA": 0.0, "Cb": 0.0, "Cx": 0.0}
    pairs = {"C2": {"b", "a2"}, "C3": {"b", "a3"}, "CA": {"vx", "vout"}}
    for nodes, value in plain_capacitors(netlist):
        for part, pair in pairs.items():
            if set(nodes) == pair:
                wiring[part] += value
        for node, part in (("b", "Cb"), ("vx", "Cx")):
            if node in nodes:
                other = nodes[1] if nodes[0] == node else nodes[0]
                if other in FIXED_NETS:
                    wiring[part] += value
    return units, wiring


def unit_sums(units, instance):
    return {part: " + ".join(f"@c.{instance}.{name}.c1[capacitance]" for name in names)
            for part, names in units.items()}


# OTA: offset and gain against output level


def ota_deck(setup, levels=OUTPUT_LEVELS_V, code=32, title="impscf model OTA bench"):
    """Followers for the offset and resistive networks that hold OUT at each level."""
    lines = [f"* {title}", setup.header, setup.netlist, trimdac_include(setup.netlist),
             "VDD vdd 0 {vdd}", f"VCM vcm 0 {VCM_V}", decks.trim_sources(code)]
    trims = "trim5 trim4 trim3 trim2 trim1 trim0"

    # follower at the common mode
    lines += ["Xbias_f vdd 0 vcm ib_f it_f impscf_bias",
              f"Xota_f out_f vcm out_f ib_f it_f {trims} vdd 0 impscf_ota", "Cload_f out_f 0 2p"]

    # open loop at each output level
    # The 1 Gohm divider sets OUT without loading it; the farad closes INN to the AC drive.
    for index, level in enumerate(levels):
        lines += [f"Xbias_{index} vdd 0 vcm ib_{index} it_{index} impscf_bias",
                  f"Xota_{index} inn_{index} vcm out_{index} ib_{index} it_{index} {trims} vdd 0 impscf_ota",
                  f"Vref_{index} ref_{index} 0 {2 * VCM_V - level:.4f}",
                  f"Rin_{index} ref_{index} mid_{index} 1e9",
                  f"Rfb_{index} out_{index} mid_{index} 1e9",
                  f"Rdc_{index} mid_{index} inn_{index} 1e12",
                  f"Cac_{index} inn_{index} drive 1",
                  f"Cload_{index} out_{index} 0 2p"]
    lines.append("Vdrive drive 0 dc 0 ac 1")
    measures = ["op", "let offset_v = v(out_f) - v(vcm)", "print offset_v"]
    measures += [f"let out_{index}_v = v(out_{index})\nprint out_{index}_v" for index in range(len(levels))]
    measures += ["ac lin 1 0.1 0.1"]
    measures += [f"let gain_{index} = real(abs(v(out_{index})/v(inn_{index})))\nprint gain_{index}"
                 for index in range(len(levels))]
    return "\n".join(lines) + "\n.options reltol=1e-6 vntol=1e-10\n.control\n" + "\n".join(measures) \
        + "\n.endc\n.end\n"


def ota_bench(setup, folder, levels=OUTPUT_LEVELS_V, name="ota"):
    """OTA offset (V, follower at code 32) and DC gain at each output level."""
    wanted = ["offset_v"] + [f"out_{k}_v" for k in range(len(levels))] + [f"gain_{k}" for k in range(len(levels))]
    figures, _ = simulate(ota_deck(setup, levels), folder, name, wanted)
    gains = []
    for index, level in enumerate(levels):
        if abs(figures[f"out_{index}_v"] - level) > 0.01:
            raise BenchError(f"{name}: OUT settled at {figures[f'out_{index}_v']:.4f} V, not {level} V")
        if figures[f"gain_{index}"] < 10:
            raise BenchError(f"{name}: gain {figures[f'gain_{index}']:.3g} at OUT = {level} V")
        gains.append(figures[f"gain_{index}"])
    return {"offset_v": figures["offset_v"], "levels_v": list(levels), "gain": gains}


def follower_offsets(setup, folder, codes, name="follower"):
    """Follower output minus VCM at each trim code, one OTA and bias per code."""
    lines = [f"* impscf model follower bench", setup.header, setup.netlist, trimdac_include(setup.netlist),
             "VDD vdd 0 {vdd}", f"VCM vcm 0 {VCM_V}"]
    for index, code in enumerate(codes):
        pins = " ".join(f"t{index}_{bit}" for bit in reversed(range(6)))
        lines += [f"VT{index}_{bit} t{index}_{bit} 0 {'{vdd}' if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += [f"Xbias_{index} vdd 0 vcm ib_{index} it_{index} impscf_bias",
                  f"Xota_{index} out_{index} vcm out_{index} ib_{index} it_{index} {pins} vdd 0 impscf_ota",
                  f"Cload_{index} out_{index} 0 2p"]
    control = ["op"] + [f"let offset_{index}_v = v(out_{index}) - v(vcm)\nprint offset_{index}_v"
                        for index in range(len(codes))]
    deck = "\n".join(lines) + "\n.options reltol=1e-6 vntol=1e-10\n.control\n" + "\n".join(control) \
        + "\n.endc\n.end\n"
    figures, _ = simulate(deck, folder, name, [f"offset_{k}_v" for k in range(len(codes))])
    return {code: figures[f"offset_{index}_v"] for index, code in enumerate(codes)}


def follower_codes(setup, folder, codes, name="codes"):
    """Follower offsets of one OTA and bias at each trim code, in one run that keeps its mismatch draw.

    The trim sources are altered between operating points. An ngspice run of many
    followers took minutes an operating point on the extracted OTA, so each draw gets a run.
    """
    vdd = supply_of(setup)
    lines = ["* impscf model follower codes", setup.header, setup.netlist, trimdac_include(setup.netlist),
             "VDD vdd 0 {vdd}", f"VCM vcm 0 {VCM_V}", decks.trim_sources(codes[0]),
             "Xbias vdd 0 vcm ib it impscf_bias",
             "Xota out vcm out ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 impscf_ota",
             "Cload out 0 2p"]
    control = []
    for code in codes:
        control += [f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        control += ["op", f"let offset_{code}_v = v(out) - v(vcm)", f"print offset_{code}_v"]
    deck = "\n".join(lines) + "\n.options reltol=1e-6 vntol=1e-10\n.control\n" + "\n".join(control) \
        + "\n.endc\n.end\n"
    figures, _ = simulate(deck, folder, name, [f"offset_{code}_v" for code in codes])
    return np.array([figures[f"offset_{code}_v"] for code in codes])


# array: charge into a held summing node


def array_deck(setup, points, units):
    """One array with its own clock generator for each (VIN, VOUT) point, VX held at VCM.

    VOUT sits at its level through phase 1 and returns to VCM in phase 2, so that phase 2
    moves CA's charge alone onto VX while phase 1 moves C2's, C3's and CA's.
    """
    period = decks.PERIOD_S
    delay = decks.CLOCK_DELAY_S
    stop = delay + (CHARGE_CYCLES[-1] + 0.8) * period
    rise = delay + VOUT_EDGE_PHASE * period
    width = period / 2 - VOUT_EDGE_S
    lines = ["* impscf model array charge bench", setup.header, setup.netlist,
             f".include {spice.CELLS / 'impscf_wires.spice'}", "VDD vdd 0 {vdd}", f"VCMSRC vcm_src 0 {VCM_V}",
             f"VCLK clk_src 0 PULSE(0 {{vdd}} {delay} 2n 2n {period / 2 - 2e-9} {period})"]
    phases = ("p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db")
    for index, (vin, vout) in enumerate(points):
        nets = " ".join(f"{phase}_{index}" for phase in phases)
        lines += [f"RCLK_{index} clk_src clk_{index} 500",
                  f"xclk_{index} clk_{index} {nets} vdd 0 impscf_clkgen",
                  f"RCM_{index} vcm_src vcm_{index} 1k",
                  f"VINSRC_{index} vin_src_{index} 0 {vin}",
                  f"RIN_{index} vin_src_{index} vin_{index} 10k",
                  f"VX_{index} vx_{index} 0 {VCM_V}",
                  f"VOUT_{index} vout_{index} 0 PULSE({VCM_V} {vout} {rise:.9e} {VOUT_EDGE_S} {VOUT_EDGE_S} "
                  f"{width:.9e} {period:.9e})",
                  f"xsc_{index} vin_{index} vcm_{index} vx_{index} vout_{index} {nets} vdd 0 impscf_sc",
                  f"FQ_{index} 0 q_{index} VX_{index} 1",
                  f"CQ_{index} q_{index} 0 {CHARGE_SCALE_F:g}",
                  f"RQ_{index} q_{index} 0 1e12"]
        # the macro's wire loads, IB and IT on VDD since the bench has neither
        lines.append(f"xwires_{index} vx_{index} vout_{index} vin_{index} vdd vdd {nets} 0 impscf_wires")
    # count the charge through each held VX on a capacitor of its own
    # The trapezoidal sum of the held source's current under Gear integration read C2 and C3
    # 0.4 % low. A capacitor fed that current is integrated by the same formula as the array,
    # so its voltage follows the array's charge exactly. .ic holds it at 0 for the operating point,
    # and 1 Tohm gives it a DC path that leaks under 4 aC a phase.
    lines.append(".ic " + " ".join(f"v(q_{k})=0" for k in range(len(points))))
    plates = [f"v(xsc_{k}.{node})" for k in range(len(points)) for node in ("a2", "a3")]
    counters = [f"v(q_{k})" for k in range(len(points))]
    control = [f"save v(p1d_0) v(p1_0) {' '.join(counters + plates)}",
               f"tran 0.2n {stop:.9e} 0 20n", "set wr_singlescale", "set wr_vecnames",
               "wrdata array.txt " + " ".join(["v(p1_0)", "v(p1d_0)"] + counters + plates),
               "op"]
    sums = unit_sums(units, "xsc_0")
    control += [f"let {part.lower()}_units_f = {expression}\nprint {part.lower()}_units_f"
                for part, expression in sums.items()]
    # Trapezoidal integration rings in the held source's current and scattered the charge
    # per cycle by 0.4 fC from one period to the next; Gear at reltol 1e-5 repeats to 1 aC.
    return "\n".join(lines) + "\n.options reltol=1e-5 method=gear\n.control\n" + "\n".join(control) \
        + "\n.endc\n.end\n"


def crossing(time, values, level, rising, after):
    """Time of the first crossing of level after a given time, by linear interpolation."""
    above = values > level
    edges = np.nonzero((above[1:] != above[:-1]) & (time[1:] > after))[0]
    edges = [k for k in edges if above[k + 1] == rising]
    if not edges:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3e} s")
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def array_points():
    return [(level, VCM_V) for level in INPUT_LEVELS_V] + [(VCM_V, level) for level in ARRAY_OUTPUT_LEVELS_V]


def array_bench(setup, folder, points=None, name="array"):
    """Charge per cycle into the held summing node, and the steps that S1 and S5 leave on a2 and a3."""
    units, wiring = capacitor_plan(setup.netlist)
    points = points or array_points()
    figures, _ = simulate(array_deck(setup, points, units), folder, name, ["c2_units_f", "c3_units_f", "ca_units_f"])
    path = folder / "array.txt"
    if not path.is_file():
        raise BenchError(f"{name}: {path} is missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    expected = 3 + len(points) + 2 * len(points)
    if data.shape[1] != expected:
        raise BenchError(f"{name}: {path.name} has {data.shape[1]} columns, {expected} expected")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    time, p1, p1d = data[:, 0], data[:, 1], data[:, 2]
    counted = CHARGE_SCALE_F * data[:, 3:3 + len(points)]
    plates = data[:, 3 + len(points):]
    vdd = supply_of(setup)

    # charge of each phase, from the middle of phase 2 to the middle of phase 1 and on
    phase1, phase2 = [], []
    for index, (vin, vout) in enumerate(points):
        charges = []
        for cycle in CHARGE_CYCLES:
            start = decks.CLOCK_DELAY_S + (cycle - 0.25) * decks.PERIOD_S
            middle = start + decks.PERIOD_S / 2
            # The counter takes the charge that the array draws from VX, so charge into VX's pin is minus it.
            levels = np.interp([start, middle, start + decks.PERIOD_S], time, counted[:, index])
            charges.append((-(levels[1] - levels[0]), -(levels[2] - levels[1])))
        for phase in (0, 1):
            change = abs(charges[1][phase] - charges[0][phase])
            if change > STEADY_CHARGE_C:
                raise BenchError(f"{name}: charge of phase {phase + 1} at VIN {vin} V, VOUT {vout} V changed by "
                                 f"{1e15 * change:.3f} fC between cycles")
        phase1.append(charges[-1][0])
        phase2.append(charges[-1][1])
    results = [first + second for first, second in zip(phase1, phase2)]

    # steps on a2 and a3 as S1 and S5 open, in the last cycle
    opening = decks.CLOCK_DELAY_S + (CHARGE_CYCLES[-1] + 0.25) * decks.PERIOD_S
    fall = crossing(time, p1d, vdd / 2, False, opening)
    s3_open = crossing(time, p1, vdd / 2, False, opening)
    before, after = fall - INJECTION_PROBE_S[0], fall + INJECTION_PROBE_S[1]
    steps = []
    for index in range(len(points)):
        a2, a3 = plates[:, 2 * index], plates[:, 2 * index + 1]
        steps.append((float(np.interp(after, time, a2) - np.interp(before, time, a2)),
                      float(np.interp(after, time, a3) - np.interp(before, time, a3))))

    capacitors = {"C2": figures["c2_units_f"] + wiring["C2"], "C3": figures["c3_units_f"] + wiring["C3"],
                  "CA": figures["ca_units_f"] + wiring["CA"], "Cb": wiring["Cb"], "Cx": wiring["Cx"]}
    return {"points": points, "charge_c": results, "phase1_c": phase1, "phase2_c": phase2, "steps_v": steps,
            "capacitors": capacitors,
            "units_f": {part: figures[f"{part.lower()}_units_f"] for part in ("C2", "C3", "CA")},
            "unit_counts": {part: len(names) for part, names in units.items()}, "wiring_f": wiring,
            "s3_lead_s": fall - s3_open}


def array_capacitors(points, phase1_c, phase2_c, degree=CHARGE_DEGREE):
    """C2, C3 and CA as the charge that each phase of the array bench moves per volt, with the switches' share.

    The charges are those that array_bench gives for each (VIN, VOUT) point. C2 and C3 are the slopes
    at VCM of the whole cycle's charge against VIN and against VOUT, and CA that of phase 2 against
    VOUT. What the capacitors leave of the cycle's charge is the switches' share: q0 at VCM and the
    terms of degree 2 and up in each input.
    """
    try:
        points = np.asarray(points, dtype=float)
        phase1 = np.asarray(phase1_c, dtype=float)
        phase2 = np.asarray(phase2_c, dtype=float)
    except (TypeError, ValueError) as error:
        raise BenchError(f"array charges are not numbers: {error}") from error
    if points.ndim != 2 or points.shape[1] != 2 or phase1.shape != (len(points),) or phase2.shape != (len(points),):
        raise BenchError(f"array charges: {len(phase1)} and {len(phase2)} charges for {len(points)} (VIN, VOUT) points")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(phase1)) and np.all(np.isfinite(phase2))):
        raise BenchError("array charges: a level or charge is not finite")

    # the two axes through VCM
    signal_in, signal_out = points[:, 0] - VCM_V, points[:, 1] - VCM_V
    on_input = np.isclose(signal_out, 0.0)
    on_output = np.isclose(signal_in, 0.0)
    centre = on_input & on_output
    for label, axis in (("VIN", on_input), ("VOUT", on_output)):
        levels = np.unique(np.round(points[axis, 0 if label == "VIN" else 1], 6))
        if centre.sum() != 1 or levels.size < degree + 2:
            raise BenchError(f"array charges: {levels.size} levels of {label} through VCM, "
                             f"{degree + 2} with VCM itself needed for a fit of degree {degree}")

    # Minus the charge into VX's pin is the charge that the array takes from VX.
    polyfit = np.polynomial.polynomial.polyfit
    taken = -(phase1 + phase2)
    by_input = polyfit(signal_in[on_input], taken[on_input], degree)
    by_output = polyfit(signal_out[on_output], taken[on_output], degree)
    slopes = {"phase1_per_vin": polyfit(signal_in[on_input], -phase1[on_input], degree)[1],
              "phase2_per_vin": polyfit(signal_in[on_input], -phase2[on_input], degree)[1],
              "phase1_per_vout": polyfit(signal_out[on_output], -phase1[on_output], degree)[1],
              "phase2_per_vout": polyfit(signal_out[on_output], -phase2[on_output], degree)[1]}
    capacitors = {"C2": float(by_input[1]), "C3": float(by_output[1]), "CA": float(-slopes["phase2_per_vout"])}
    for part, value in capacitors.items():
        if value <= 0:
            raise BenchError(f"array charges give {part} = {1e15 * value:.3f} fF, which is no capacitor")
    return {**capacitors, "q0": float(taken[centre][0]), "charge_s1": [float(value) for value in by_input[2:]],
            "charge_s5": [float(value) for value in by_output[2:]],
            "slopes": {name: float(value) for name, value in slopes.items()}}


# OTA noise in the phase 1 network


def _noise_script():
    path = spice.ROOT / "benches" / "noise.py"
    spec = importlib.util.spec_from_file_location("impscf_noise_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ota_noise(setup, folder, name="noise"):
    """Input-referred density and its flicker part (V^2/Hz) of the OTA and bias in the phase 1 network."""
    script = _noise_script()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "noise_header.spice"
    header.write_text(setup.header)
    netlist = folder / "noise_cells.spice"
    netlist.write_text(setup.netlist)
    try:
        units = noise.array_capacitors(setup.netlist)
    except noise.SpectrumError as error:
        raise BenchError(str(error)) from error
    deck = script.DECK.format(header=header.resolve(), netlist=netlist.resolve(),
                              trimdac=trimdac_include(setup.netlist), wires=script.WIRES, vcm=VCM_V,
                              c2_sum=script.capacitance_sum(units["C2"]), c3_sum=script.capacitance_sum(units["C3"]),
                              ca_sum=script.capacitance_sum(units["CA"]), lowest=script.LOWEST_HZ,
                              highest=script.HIGHEST_HZ)
    raw = folder / "noise.raw"
    raw.unlink(missing_ok=True)
    figures, _ = simulate(deck, folder, name, ["vout_op_v", "vcm_op_v"])
    if abs(figures["vout_op_v"] - figures["vcm_op_v"]) > script.OP_WINDOW_V:
        raise BenchError(f"{name}: OUT sits {1e3 * (figures['vout_op_v'] - figures['vcm_op_v']):+.1f} mV from VCM")
    try:
        vectors = noise.read_raw(raw)
        devices = noise.device_densities(vectors)
    except noise.SpectrumError as error:
        raise BenchError(f"{name}: {error}") from error
    raw.unlink()

    # amplifier devices only, referred to the OTA input by the in-band noise gain
    amplifier = [(total, flicker) for device, (total, flicker) in devices.items()
                 if noise.instance_of(device) in script.AMPLIFIER]
    if not amplifier:
        raise BenchError(f"{name}: the OTA and bias make no noise in .noise")
    freq = np.asarray(vectors["frequency"], dtype=float)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    if not np.all(np.isfinite(gain)):
        raise BenchError(f"{name}: zero or NaN input density")
    reference = float(np.interp(np.log(script.REFERENCE_HZ), np.log(freq), gain))
    density = sum(total for total, _ in amplifier) / reference ** 2
    flicker = sum(part for _, part in amplifier) / reference ** 2
    return {"frequency_hz": freq, "density": density, "flicker": flicker, "noise_gain": reference}


# whole channel: step response


def step_deck(setup, before=STEP_BEFORE, after=STEP_AFTER, step_v=STEP_V):
    period, delay = decks.PERIOD_S, decks.CLOCK_DELAY_S
    step_at = delay + before * period + 0.75 * period
    stop = delay + (before + after + 1) * period
    vin = f"VINSRC vin_src 0 PWL(0 {VCM_V} {step_at:.9e} {VCM_V} {step_at + 100e-9:.9e} {VCM_V + step_v})"
    return decks.sampled_transient(setup, vin, stop, "impscf model channel step", "step.txt")


def channel_step(setup, folder, before=STEP_BEFORE, after=STEP_AFTER, step_v=STEP_V, name="step"):
    """VOUT and VIN samples at the end of phase 1 of every cycle of a step on the whole channel."""
    simulate(step_deck(setup, before, after, step_v), folder, name, [])
    try:
        time, (vout, vin) = channel.read_wrdata(folder / "step.txt", 2)
        instants = measure.sample_instants(0, before + after + 1, decks.CLOCK_DELAY_S)
        return {"vout": measure.sample(time, vout, instants, "vout"), "vin": measure.sample(time, vin, instants, "vin"),
                "before": before, "after": after}
    except measure.MeasurementError as error:
        raise BenchError(f"{name}: {error}") from error
