"""Trim DAC step and range from operating points of the channel's own mismatch draw."""

import math
import re

import numpy as np

from impscf import blocks, decks, offset, spice

TOP = spice.CELLS / "impscf.spice"
FOLLOWER_CELL = "impscf_follower"
FOLLOWER_FILE = "impscf_follower.spice"
CODES = offset.RANGE_CODES

# ngspice draws the mismatch of each instance in the order that the deck instantiates
# them, so the follower keeps every instance of the channel's top cell in its own order
# and changes only the nets on the OTA's pins. The model's follower deck (bias and OTA
# alone) gives the channel's draw for some seeds and not for others.


class DacScaleError(RuntimeError):
    pass


def instance_names(text):
    return [line.split()[0].lower() for line in text.splitlines() if re.match(r"^\s*[xrclmvd]\w*\s", line, re.I)]


def follower_top(text=None):
    """The channel's top cell with INN of the OTA on VOUT and VX brought out as a pin."""
    text = TOP.read_text() if text is None else text
    heads = re.findall(r"^\.subckt\s+impscf\s+(.*?)\s*$", text, re.M | re.I)
    if len(heads) != 1:
        raise DacScaleError(f"the top netlist defines impscf {len(heads)} times, not once")
    pins = heads[0].split()

    # OTA pins: INN INP OUT first
    otas = re.findall(r"^(xota)\s+(\S+)\s+(\S+)\s+(\S+)(\s.*)$", text, re.M | re.I)
    if len(otas) != 1:
        raise DacScaleError(f"the top netlist has {len(otas)} xota lines, not one")
    name, inn, inp, out, rest = otas[0]
    if (inn.upper(), inp.upper(), out.upper()) != ("VX", "VCM", "VOUT"):
        raise DacScaleError(f"xota sits on {inn} {inp} {out}, not on the summing node VX, VCM and VOUT")
    if "VX" in (pin.upper() for pin in pins):
        raise DacScaleError("VX is already a pin of the top cell")
    follower = re.sub(r"^xota\s.*$", f"{name} {out} {inp} {out}{rest}", text, count=1, flags=re.M | re.I)

    # rename the cell, add VX, include by absolute path
    follower = re.sub(r"^\.subckt\s+impscf\s+.*$", f".subckt {FOLLOWER_CELL} {' '.join(pins)} VX", follower,
                      count=1, flags=re.M | re.I)
    follower, ends = re.subn(r"^\.ends\s+impscf\s*$", f".ends {FOLLOWER_CELL}", follower, flags=re.M | re.I)
    if ends != 1:
        raise DacScaleError("the top netlist does not end impscf by name")
    follower = re.sub(r"^\.include\s+(\S+)\s*$", lambda match: f".include {spice.CELLS / match[1]}", follower,
                      flags=re.M | re.I)
    if instance_names(follower) != instance_names(text):
        raise DacScaleError("the follower changed the channel's instances or their order")
    title = "* impscf follower, written by impscf/dacscale.py from cells/impscf.spice\n"
    return title + follower


def deck(setup, units, codes=CODES, top_path=FOLLOWER_FILE, reference_v=None):
    """Operating points of the follower at each code, with the array's unit capacitance of the same draw.

    reference_v, when given, sets a nodeset on IT, the gate line of the DAC's units.
    """
    vdd = offset.supply_of(setup)
    pins = "trim5 trim4 trim3 trim2 trim1 trim0"
    lines = ["* impscf dacscale follower", setup.header, setup.netlist, f".include {top_path}",
             "VDD vdd 0 {vdd}", "VSS vss 0 0", f"VCMSRC vcm 0 {decks.VCM_V}", "VCLK clk 0 0",
             f"VINSRC vin 0 {decks.VCM_V}", f"VXSRC vx 0 {decks.VCM_V}", decks.trim_sources(codes[0]),
             f"XDUT vdd vss vin vcm vout clk {pins} vx {FOLLOWER_CELL}", "CLOAD vout 0 2p"]
    sums = blocks.unit_sums({part: units[part] for part in ("C2", "C3")}, "xdut.xsc")
    control = ["op"] + [f"let {part.lower()}_units_f = {expression}\nprint {part.lower()}_units_f"
                        for part, expression in sums.items()]
    for code in codes:
        control += [f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        control += ["op", f"let offset_{code}_v = v(vout) - v(vcm)", f"print offset_{code}_v",
                    f"let it_{code}_v = v(xdut.it)", f"print it_{code}_v"]
    if reference_v is not None:
        lines.append(f".nodeset v(xdut.it)={reference_v:.6f}")
    return "\n".join(lines) + "\n.options reltol=1e-6 vntol=1e-10\n.control\n" + "\n".join(control) \
        + "\n.endc\n.end\n"


def wanted(codes=CODES):
    return ["c2_units_f", "c3_units_f"] + [f"offset_{code}_v" for code in codes] + [f"it_{code}_v" for code in codes]


# Each operating point after an alter starts afresh. On one draw (tt, sample 38 of the
# doubled bias core) the code-8 point settled with IT 0.17 V low and the DAC moved the
# output by a tenth of its due; a nodeset on IT from code 32 gave the due value.
REFERENCE_SPREAD_V = 0.02


def reference_outliers(figures, codes=CODES):
    """Codes whose IT sits more than REFERENCE_SPREAD_V from that of code 32."""
    middle = figures[f"it_{codes[0]}_v"]
    return [code for code in codes if abs(figures[f"it_{code}_v"] - middle) > REFERENCE_SPREAD_V]


def read_figures(figures, codes=CODES):
    """Follower offsets by code and the units' capacitance, refusing any missing or non-finite figure."""
    missing = [key for key in wanted(codes) if key not in figures or not math.isfinite(figures[key])]
    if missing:
        raise DacScaleError(f"ngspice printed no {', '.join(missing[:5])}")
    return {code: figures[f"offset_{code}_v"] for code in codes}, figures["c2_units_f"], figures["c3_units_f"]


def offset_gain(c2, c3, cb):
    """Channel output offset per volt of OTA input offset: 1 + (C2 + Cb)/C3.

    With VIN at VCM and the summing node at VCM + x, each phase 1 takes C2 x, C3 (x - y)
    and Cb x from the summing node onto b, where y is the output offset; CA's charge is
    the same at the end of every cycle, so these add to zero. Cb is what b loses to fixed
    nets each cycle: its wiring and the switches' junction and channel charge.
    """
    if not (c2 > 0 and c3 > 0 and cb >= 0):
        raise DacScaleError(f"C2 {c2!r}, C3 {c3!r} and Cb {cb!r} are not capacitances")
    return 1 + (c2 + cb) / c3


def figures_of(follower, gain):
    """Channel figures (the trimrange names), follower figures and the gain between them."""
    missing = [code for code in CODES if code not in follower]
    if missing:
        raise DacScaleError(f"no follower offset at codes {', '.join(map(str, missing))}")
    channel = offset.range_figures({code: gain * value for code, value in follower.items()})
    own = offset.range_figures(follower)
    figures = {"range_down_mv": channel["range_down_mv"], "range_up_mv": channel["range_up_mv"],
               "step_max_mv": channel["step_max_mv"], "step_min_mv": channel["step_min_mv"],
               "step_max_at_code": channel["step_max_at_code"],
               "span_mv": channel["range_down_mv"] + channel["range_up_mv"],
               "follower_offset_mv": 1e3 * follower[32],
               "follower_range_down_mv": own["range_down_mv"], "follower_range_up_mv": own["range_up_mv"],
               "follower_step_max_mv": own["step_max_mv"], "offset_gain": gain}
    if not (figures["range_down_mv"] > 0 and figures["range_up_mv"] > 0):
        raise DacScaleError(f"the DAC moves the output by {figures['range_down_mv']:+.4f} mV down and "
                            f"{figures['range_up_mv']:+.4f} mV up: the code map is not the DAC's")
    return figures


def measure(setup, name="dacscale"):
    """Follower offsets of the setup's draw in one ngspice run, and the switches' share of Cb.

    Returns the figures, the capacitors behind the gain and the follower offsets by code.
    """
    units, wiring = blocks.capacitor_plan(setup.netlist)
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / FOLLOWER_FILE).write_text(follower_top())
    try:
        figures, _ = spice.run(deck(setup, units), workdir=setup.folder, keep=f"{name}.sp")
        read_figures(figures)
        outliers = reference_outliers(figures)
        if outliers:
            reference = figures[f"it_{CODES[0]}_v"]
            print(f"IT left its level at codes {', '.join(map(str, outliers))}; "
                  f"running again with a nodeset of {reference:.4f} V on IT", flush=True)
            figures, _ = spice.run(deck(setup, units, reference_v=reference), workdir=setup.folder,
                                   keep=f"{name}_nodeset.sp")
            read_figures(figures)
            outliers = reference_outliers(figures)
            if outliers:
                raise DacScaleError(f"IT is off its level at codes {', '.join(map(str, outliers))} "
                                    "even with a nodeset")
    except spice.SimulationError as error:
        raise DacScaleError(str(error)) from error
    follower, c2_units, c3_units = read_figures(figures)
    per_volt, share = summing_charge(setup, units, wiring)
    capacitors = {"C2": c2_units + wiring["C2"], "C3": c3_units + wiring["C3"], "Cb_wiring": wiring["Cb"],
                  "Cb_switches": share, "summing_charge_per_volt": per_volt}
    gain = offset_gain(capacitors["C2"], capacitors["C3"], wiring["Cb"] + share)
    return figures_of(follower, gain), capacitors, follower


def scale_spread(spans):
    """Each draw's span over the mean span, with sigma and the 1st and 99th percentiles of that scale."""
    spans = np.asarray(spans, dtype=float)
    if spans.size < 2 or not np.all(np.isfinite(spans)) or np.any(spans <= 0):
        raise DacScaleError(f"{spans.size} spans, some not positive or not finite")
    scale = spans / spans.mean()
    return {"sigma": float(np.std(scale, ddof=1)), "p01": float(np.percentile(scale, 1)),
            "p99": float(np.percentile(scale, 99)), "scale": scale.tolist()}


# charge that the summing node loses to b each cycle, per volt of its own level

SHARE_STEP_V = 0.05
SHARE_STEADY_C = 0.05e-15


def share_deck(setup, units, step_v=SHARE_STEP_V):
    """The array bench's deck with VX held a step below and above VCM, VIN and VOUT at VCM."""
    text = blocks.array_deck(setup, [(decks.VCM_V, decks.VCM_V)] * 2, units)
    for index, level in enumerate((decks.VCM_V - step_v, decks.VCM_V + step_v)):
        text, count = re.subn(rf"^VX_{index} vx_{index} 0 \S+$", f"VX_{index} vx_{index} 0 {level:.6f}", text,
                              flags=re.M)
        if count != 1:
            raise DacScaleError(f"the array deck holds VX of point {index} other than by one source")
    return text.replace("* impscf model array charge bench", "* impscf dacscale summing-node charge", 1)


def without_mismatch(setup):
    """The same setup with the kit's mismatch switched off."""
    header, count = re.subn(r"^\.param MC_MM_SWITCH=[01]\s*$", ".param MC_MM_SWITCH=0", setup.header, flags=re.M)
    if count != 1:
        raise DacScaleError("the header sets mismatch other than by one .param MC_MM_SWITCH line")
    return decks.Setup(header, setup.netlist, setup.folder, setup.corner, setup.seed, setup.source)


def summing_charge(setup, units, wiring, name="share", step_v=SHARE_STEP_V):
    """Charge per cycle from VX per volt of VX, and what the switches at b add to C2 + C3 + Cb.

    The two arrays of the deck run with the kit's mismatch switched off. Each draws its own
    switches and clock generator otherwise, and the difference of their offset charges
    scattered the share from 1.4 to 11 fF over 50 draws at ss (VX 10 mV either side), where
    the trim-range bench on 8 of the channel's draws put it at 5.3 fF on every one.
    """
    setup = without_mismatch(setup)
    setup.folder.mkdir(parents=True, exist_ok=True)
    (setup.folder / "array.txt").unlink(missing_ok=True)
    figures, _ = blocks.simulate(share_deck(setup, units, step_v), setup.folder, name,
                                 ["c2_units_f", "c3_units_f"])
    path = setup.folder / "array.txt"
    if not path.is_file():
        raise DacScaleError(f"{name}: {path} is missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 + 2 + 4:
        raise DacScaleError(f"{name}: {path.name} has {data.shape[1]} columns, 9 expected")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    time, counted = data[keep, 0], blocks.CHARGE_SCALE_F * data[keep, 3:5]

    # charge of each whole cycle, from the middle of phase 2 on
    charges = []
    for index in range(2):
        cycle_charges = []
        for cycle in blocks.CHARGE_CYCLES:
            start = decks.CLOCK_DELAY_S + (cycle - 0.25) * decks.PERIOD_S
            levels = np.interp([start, start + decks.PERIOD_S], time, counted[:, index])
            cycle_charges.append(levels[1] - levels[0])
        if abs(cycle_charges[1] - cycle_charges[0]) > SHARE_STEADY_C:
            raise DacScaleError(f"{name}: the charge of point {index} changed by "
                                f"{1e15 * abs(cycle_charges[1] - cycle_charges[0]):.3f} fC between cycles")
        charges.append(cycle_charges[-1])
    # The counter takes the charge that the array draws from VX.
    per_volt = -(charges[1] - charges[0]) / (2 * step_v)
    plan = figures["c2_units_f"] + wiring["C2"] + figures["c3_units_f"] + wiring["C3"] + wiring["Cb"]
    return per_volt, per_volt - plan
