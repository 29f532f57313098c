"""Production trim with trim_ctrl on the channel's TRIM pins, through d_cosim."""

import re
import shutil
import subprocess

import numpy as np

from impscf import decks, measure, spice, trim
from impscf.offset import (LARGEST_STEP_S, RAILED_OUTPUT_V, SEARCH_CYCLES, SEARCH_SKIP_CYCLES, TIME_STEP_S,
                           array_pole, clean_first_prediction, sample_time, stop_time, supply_of)

RTL = spice.ROOT / "rtl" / "trim_ctrl.sv"
WRAPPER = spice.ROOT / "rtl" / "tb" / "trim_ctrl_cosim.sv"
LIBRARY = "trim_ctrl_cosim.so"
LOGIC_SEEDS = (1,)
RESET_RELEASE_S = 0.5e-6
MODE_ENTRY_S = 0.6e-6
READ_LEAD_S = 100e-9
SLOPE_LEAD_S = 50e-9

# trim_ctrl releases its reset through a two-flop synchronizer, so it sees trim_mode
# (high before the first rising CLK edge, edge 0) two edges late and enters the search
# on edge 2. Every decision and read edge counts from this entry edge.
SYNCHRONIZER_EDGES = 2
ENTRY_EDGE = SYNCHRONIZER_EDGES

XSPICE_DELAY_S = 1e-9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ClosedLoopError(RuntimeError):
    pass


def decision_edges(entry=ENTRY_EDGE):
    """Clock edges that take the six decisions, counted from edge 0, the first rising edge of CLK."""
    edges = []
    edge = entry
    for index in range(trim.CODE_BITS):
        edge += trim.wait_cycles(index)
        edges.append(edge)
    return edges


def read_edges(edges):
    """Edges before which the pins are read: one before the first decision, every decision, one after the first
    and one after the last."""
    return sorted({edges[0] - 1, *edges, edges[0] + 1, edges[-1] + 1})


def build_logic(folder):
    """Compile trim_ctrl into a d_cosim library in folder with ngspice's vlnggen script."""
    folder.mkdir(parents=True, exist_ok=True)

    # copy the sources under .v names, because vlnggen names its library after the first .v file
    shutil.copyfile(WRAPPER, folder / "trim_ctrl_cosim.v")
    shutil.copyfile(RTL, folder / "trim_ctrl.v")
    (folder / LIBRARY).unlink(missing_ok=True)
    shutil.rmtree(folder / "trim_ctrl_cosim_obj_dir", ignore_errors=True)
    result = subprocess.run(["ngspice", "vlnggen", "trim_ctrl_cosim.v", "trim_ctrl.v"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / LIBRARY).is_file():
        raise ClosedLoopError(f"vlnggen built no {LIBRARY} (see {folder / 'vlnggen.log'})")
    return folder / LIBRARY


def logic_lines(supply, library, threshold_v):
    """trim_ctrl, the tester's comparator and its strobe, in place of the TRIM pin sources."""
    return f"""* tester controls
VRST rst_src 0 PWL(0 0 {RESET_RELEASE_S:.3e} 0 {RESET_RELEASE_S + 10e-9:.3e} {supply})
VMODE mode_src 0 PWL(0 0 {MODE_ENTRY_S:.3e} 0 {MODE_ENTRY_S + 10e-9:.3e} {supply})
ACONTROL [clk_src rst_src mode_src] [dclk drst dmode] to_logic
.model to_logic adc_bridge in_low={supply / 2:.4f} in_high={supply / 2:.4f}

* tester comparator, strobed as CLK falls at the end of phase 1
VTESTREF tester_ref 0 {threshold_v:.7f}
ACOMPARE [%vd(vout tester_ref)] [dcompare] comparator
.model comparator adc_bridge in_low=0 in_high=0
ASTROBE dclk dstrobe strobe_inverter
.model strobe_inverter d_inverter
ALATCH dcompare dstrobe null null dabove null latch
.model latch d_dff

* trim logic
ALOGIC [dclk drst dmode dabove] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone] trim_logic
.model trim_logic d_cosim simulation="{library}"
APINS [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 ddone dabove] [trim5 trim4 trim3 trim2 trim1 trim0 done above] to_pins
.model to_pins dac_bridge out_low=0 out_high={supply}
"""


def read_time(edge):
    return decks.CLOCK_DELAY_S + edge * decks.PERIOD_S - READ_LEAD_S


def strobe_search_from(edge):
    """A time in the clock cycle before the decision edge, ahead of the falling edge that strobes ABOVE."""
    return decks.CLOCK_DELAY_S + (edge - 1) * decks.PERIOD_S + decks.PERIOD_S / 4


def slope_time(edge):
    """A short time before the strobe of the decision edge, where VOUT is read again for its slope."""
    return decks.CLOCK_DELAY_S + (edge - 1) * decks.PERIOD_S + decks.PERIOD_S / 2 - SLOPE_LEAD_S


def logic_channel(setup, library, threshold_v):
    supply = supply_of(setup)
    return decks.channel(setup, initial={"vout": RAILED_OUTPUT_V}, title="impscf trim with trim_ctrl",
                         reltol=decks.SEARCH_RELTOL, trim=logic_lines(supply, library, threshold_v))


def control(saves, stop, lines):
    return f"""
.control
* XSPICE devices cut trtol from 7 to 1, which cost three times the time steps of the
* chained search. Keeping 7 gives this run the same step control as that search.
set xtrtol=7
save {saves}
tran {TIME_STEP_S} {stop:.9e} 0 {LARGEST_STEP_S}
{chr(10).join(lines)}
.endc
.end
"""


def deck(setup, library, edges, threshold_v):
    supply = supply_of(setup)
    stop = decks.CLOCK_DELAY_S + (edges[-1] + 1) * decks.PERIOD_S
    measures = []
    for edge in read_edges(edges):
        for node in ["above", "done"] + [f"trim{bit}" for bit in range(trim.CODE_BITS)]:
            measures.append(f"meas tran {node}_{edge} find v({node}) at={read_time(edge):.9e}")
        if edge in edges:
            crossing = f"v(clk_src)={supply / 2:.4f} fall=1 td={strobe_search_from(edge):.9e}"
            measures += [f"meas tran strobe_{edge} when {crossing}",
                         f"meas tran vout_{edge} find v(vout) when {crossing}",
                         f"meas tran early_{edge} find v(vout) at={slope_time(edge):.9e}"]
    saves = " ".join(["v(vout)", "v(clk_src)", "v(above)", "v(done)"] + [f"v(trim{bit})" for bit in range(trim.CODE_BITS)])
    return logic_channel(setup, library, threshold_v) + control(saves, stop, measures)


def first_decision_deck(setup, library, threshold_v, data_file, cycles=SEARCH_CYCLES[0]):
    """The closed-loop deck run only over the cycles that the first decision's fit takes."""
    return logic_channel(setup, library, threshold_v) + control("v(vout)", stop_time(cycles - 1),
                                                                [f"wrdata {data_file} v(vout)"])


# settings of the deck that ran

def number(text):
    """A SPICE number, with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ClosedLoopError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_line(text, pattern, what):
    match = re.search(pattern, text, re.M | re.I)
    if not match:
        raise ClosedLoopError(f"the closed-loop deck has no {what}")
    return match


def model_delay(text, model, kind, parameter):
    """A delay of an XSPICE model line, or the 1 ns default where the line sets none."""
    line = deck_line(text, rf"^\.model\s+{model}\s+(\w+)(.*)$", f"model {model}")
    if line[1].lower() != kind:
        raise ClosedLoopError(f"model {model} is a {line[1]}, not a {kind}")
    value = re.search(rf"\b{parameter}\s*=\s*(\S+)", line[2], re.I)
    return number(value[1]) if value else XSPICE_DELAY_S


def deck_settings(text):
    """Threshold, strobe edge and latch delay of the tester comparator that the closed-loop deck wires."""
    reference = deck_line(text, r"^VTESTREF\s+(\w+)\s+0\s+(?:dc\s+)?(\S+)\s*$", "VTESTREF line")
    compare = deck_line(text, r"^ACOMPARE\s+\[%vd\(vout\s+(\w+)\)\]\s+\[(\w+)\]\s+(\w+)\s*$", "ACOMPARE line")
    latch = deck_line(text, r"^ALATCH\s+(\w+)\s+(\w+)\s+\w+\s+\w+\s+(\w+)\s+\w+\s+(\w+)\s*$", "ALATCH line")
    control = deck_line(text, r"^ACONTROL\s+\[clk_src\b[^\]]*\]\s+\[(\w+)[^\]]*\]\s+(\w+)\s*$", "ACONTROL line")
    clock = deck_line(text, r"^VCLK\s+clk_src\s+0\s+PULSE\(([^)]*)\)\s*$", "VCLK pulse")
    if compare[1] != reference[1]:
        raise ClosedLoopError(f"the comparator reads {compare[1]}, not VTESTREF's node {reference[1]}")
    if latch[1] != compare[2]:
        raise ClosedLoopError(f"the latch takes {latch[1]}, not the comparator's output {compare[2]}")
    model_delay(text, latch[4], "d_dff", "clk_delay")
    digital_clock, clock_model = control[1], control[2]

    # the latch clocks on the falling edge of CLK through an inverter, or on the rising edge without one
    if latch[2] == digital_clock:
        edge = "rise"
        delay = model_delay(text, clock_model, "adc_bridge", "rise_delay")
    else:
        inverter = deck_line(text, rf"^A\w+\s+{digital_clock}\s+{latch[2]}\s+(\w+)\s*$", f"driver of {latch[2]}")
        edge = "fall"
        delay = (model_delay(text, clock_model, "adc_bridge", "fall_delay")
                 + model_delay(text, inverter[1], "d_inverter", "rise_delay"))
    delay += max(model_delay(text, compare[3], "adc_bridge", "rise_delay"),
                 model_delay(text, compare[3], "adc_bridge", "fall_delay"))

    fields = clock[1].split()
    if len(fields) != 7:
        raise ClosedLoopError(f"the VCLK pulse has {len(fields)} fields, 7 expected")
    start, rise, fall, width, period = (number(field) for field in fields[2:])
    return {"threshold_v": number(reference[2]), "edge": edge, "latch_delay_s": delay,
            "clock_start_s": start, "clock_period_s": period,
            "crossing_s": rise / 2 if edge == "rise" else rise + width + fall / 2}


def strobe_of(settings, edge):
    """Where the deck's latch is clocked in the cycle before a decision edge."""
    return settings["clock_start_s"] + (edge - 1) * settings["clock_period_s"] + settings["crossing_s"]


# readings of the run

def reading_of(figures, name):
    if name not in figures:
        raise ClosedLoopError(f"no reading of {name}")
    return figures[name]


def level(figures, name, supply):
    """A logic pin's level read from its bridge, refusing one caught between rails."""
    value = reading_of(figures, name) / supply
    if 0.1 < value < 0.9:
        raise ClosedLoopError(f"{name} reads {figures[name]:.3f} V, between the rails")
    return int(value > 0.5)


def pins(figures, edge, supply):
    code = sum(level(figures, f"trim{bit}_{edge}", supply) << bit for bit in range(trim.CODE_BITS))
    return {"edge": edge, "code": code, "above": level(figures, f"above_{edge}", supply),
            "done": level(figures, f"done_{edge}", supply)}


def strobe_reading(figures, edge, settings):
    """VOUT at the strobe of a decision edge and its slope there, with the strobe checked against the deck's latch."""
    strobe = reading_of(figures, f"strobe_{edge}")
    expected = strobe_of(settings, edge)
    if abs(strobe - expected) > XSPICE_DELAY_S:
        raise ClosedLoopError(f"VOUT for edge {edge} was read at {strobe:.9e} s, but the deck's latch is clocked at "
                              f"{expected:.9e} s ({settings['edge']}ing CLK)")
    vout = reading_of(figures, f"vout_{edge}")
    lead = strobe - slope_time(edge)
    if not 0 < lead < 2 * SLOPE_LEAD_S:
        raise ClosedLoopError(f"VOUT for the slope at edge {edge} was read {1e9 * lead:.1f} ns before the strobe")
    return {"vout_v": vout, "slope_v_per_s": (vout - reading_of(figures, f"early_{edge}")) / lead}


def check_entry(readings, edges):
    """The logic must hold code 32 up to the first decision edge and leave it there, or it entered elsewhere."""
    for edge in (edges[0] - 1, edges[0]):
        if readings[edge]["code"] != trim.ZERO_CODE or readings[edge]["done"]:
            raise ClosedLoopError(f"trim_ctrl drives code {readings[edge]['code']} (DONE {readings[edge]['done']}) "
                                  f"before edge {edge}: its search started before edge {ENTRY_EDGE}, where "
                                  f"SYNCHRONIZER_EDGES = {SYNCHRONIZER_EDGES} puts it")
    after = readings[edges[0] + 1]
    if after["code"] == trim.ZERO_CODE:
        raise ClosedLoopError(f"trim_ctrl still drives code 32 after edge {edges[0]}: its search started after "
                              f"edge {ENTRY_EDGE}, where SYNCHRONIZER_EDGES = {SYNCHRONIZER_EDGES} puts it")


def check_comparator(reading, decision, settings, progress=print):
    """The latched ABOVE against VOUT at the strobe and the deck's threshold.

    A disagreement passes, and is reported, only when VOUT lies within what it moves over
    the latch's delay at its slope there.
    """
    margin = reading["vout_v"] - settings["threshold_v"]
    if bool(reading["above"]) == (margin > 0):
        return
    window = abs(reading["slope_v_per_s"]) * settings["latch_delay_s"]
    text = (f"decision {decision}: ABOVE latched {reading['above']} with VOUT {1e6 * margin:+.3f} uV "
            f"from the threshold at the strobe")
    if abs(margin) > window:
        raise ClosedLoopError(f"{text}, outside the {1e6 * window:.3f} uV that VOUT moves over the "
                              f"{1e9 * settings['latch_delay_s']:.1f} ns latch delay")
    progress(f"{text}, within the {1e6 * window:.3f} uV that VOUT moves over the latch delay")


def replay(readings, settings, progress=print):
    """The search over the logic's ABOVE readings, which must match its codes and DONE; returns the code."""
    if len(readings) != trim.CODE_BITS + 1:
        raise ClosedLoopError(f"{len(readings)} readings, {trim.CODE_BITS + 1} expected")

    def decide(trial):
        reading = readings[decide.count]
        decide.count += 1
        if reading["code"] != trial:
            raise ClosedLoopError(f"decision {decide.count}: trim_ctrl drives code {reading['code']}, "
                                  f"the search expects {trial}")
        progress(f"decision {decide.count} at edge {reading['edge']}: code {trial}, VOUT "
                 f"{1e3 * (reading['vout_v'] - decks.VCM_V):+.4f} mV from VCM and "
                 f"{1e6 * (reading['vout_v'] - settings['threshold_v']):+.1f} uV from the threshold at the strobe, "
                 f"moving {reading['slope_v_per_s']:+.1f} V/s, ABOVE {reading['above']}")
        check_comparator(reading, decide.count, settings, progress)
        return reading["above"]

    decide.count = 0
    code, _ = trim.search(decide)
    final = readings[-1]
    if final["code"] != code:
        raise ClosedLoopError(f"trim_ctrl ends on code {final['code']}, the search on {code}")
    if any(reading["done"] for reading in readings[:-1]) or not final["done"]:
        raise ClosedLoopError("DONE is not low through the search and high after the last decision")
    progress(f"trim_ctrl and the search both end on code {code}, DONE high after the last decision")
    return code


def load_output(path, cycles):
    """VOUT at the end of phase 1 of the given cycles, from a wrdata file."""
    if not path.is_file():
        raise ClosedLoopError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise ClosedLoopError(f"{path.name} holds no VOUT column")
    time, vout = data[:, 0], data[:, 1]
    keep = np.concatenate(([True], np.diff(time) > 0))
    return measure.sample(time[keep], vout[keep], [sample_time(cycle) for cycle in cycles], "vout")


def first_decision_correction(setup, library, reference_v, progress=print):
    """The search's difference from the accurate reading at code 32, from the first cycles of the closed-loop deck."""
    threshold = decks.VCM_V + trim.THRESHOLD_V

    # run the deck again over more cycles whenever the fit asks for them
    def run_to(cycle):
        spice.run(first_decision_deck(setup, library, threshold, "trim_first.txt", cycle + 1), workdir=setup.folder,
                  keep="trim_first.sp")

    def record(start, stop):
        return load_output(setup.folder / "trim_first.txt", range(start, stop + 1))

    strobe_cycle = decision_edges()[0] - 1
    run_to(SEARCH_CYCLES[0] - 1)
    value, pole, rms, last = clean_first_prediction(record, SEARCH_CYCLES[0] - 1, run_to, strobe_cycle,
                                                    lambda: array_pole(setup), progress)
    correction = value - decks.VCM_V - reference_v
    progress(f"first {last + 1} cycles of the closed-loop deck predict VOUT {1e3 * (value - decks.VCM_V):+.4f} "
             f"mV from VCM at the strobe of edge {strobe_cycle + 1} (pole {pole:.6f}, fit {1e6 * rms:.2f} uV), "
             f"{1e6 * correction:+.1f} uV from the accurate reading of code 32")
    return correction


def closed_loop_trim(setup, reference_v, progress=print):
    """The production search run by trim_ctrl, checked against the search over the same ABOVE readings.

    The tester comparator's threshold is moved by the search's difference from reference_v,
    the accurate reading of code 32, found from the first decision's cycles.
    """
    library = build_logic(setup.folder)
    progress(f"trim_ctrl built into {library.name} with vlnggen; search entered on edge {ENTRY_EDGE}")
    edges = decision_edges()
    supply = supply_of(setup)
    correction = first_decision_correction(setup, library, reference_v, progress)
    threshold = decks.VCM_V + trim.THRESHOLD_V + correction
    figures, _ = spice.run(deck(setup, library, edges, threshold), workdir=setup.folder, keep="trim_logic.sp")
    settings = deck_settings((setup.folder / "trim_logic.sp").read_text())
    progress(f"tester comparator at VCM {1e3 * (settings['threshold_v'] - decks.VCM_V):+.4f} mV, latched on "
             f"{settings['edge']}ing CLK {1e9 * settings['latch_delay_s']:.1f} ns after the strobe")

    # read the pins around the first decision, before each decision and after the last
    readings = {edge: pins(figures, edge, supply) for edge in read_edges(edges)}
    check_entry(readings, edges)
    for edge in edges:
        readings[edge].update(strobe_reading(figures, edge, settings))
    decisions = [readings[edge] for edge in edges] + [readings[edges[-1] + 1]]

    code = replay(decisions, settings, progress)
    return {"code": code, "readings": decisions, "cycles": edges[-1] + 1, "correction_v": correction}
