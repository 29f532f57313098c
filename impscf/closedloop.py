"""Production trim with trim_ctrl on the channel's TRIM pins, through d_cosim."""

import shutil
import subprocess

from impscf import decks, spice, trim
from impscf.offset import LARGEST_STEP_S, RAILED_OUTPUT_V, TIME_STEP_S, supply_of

RTL = spice.ROOT / "rtl" / "trim_ctrl.sv"
WRAPPER = spice.ROOT / "rtl" / "tb" / "trim_ctrl_cosim.sv"
LIBRARY = "trim_ctrl_cosim.so"
LOGIC_SEEDS = (1,)
RESET_RELEASE_S = 0.5e-6
MODE_ENTRY_S = 0.6e-6
READ_LEAD_S = 100e-9


class ClosedLoopError(RuntimeError):
    pass


def decision_edges():
    """Clock edges that take the six decisions, counted from the trim-mode entry at edge 0."""
    edges = []
    edge = 0
    for index in range(trim.CODE_BITS):
        edge += trim.wait_cycles(index)
        edges.append(edge)
    return edges


def read_edges(edges):
    """Edges before which the pins are read: each decision edge, then the one after the last."""
    return edges + [edges[-1] + 1]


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


def logic_lines(supply, library):
    """trim_ctrl, the tester's comparator and its strobe, in place of the TRIM pin sources."""
    threshold = decks.VCM_V + trim.THRESHOLD_V
    return f"""* tester controls
VRST rst_src 0 PWL(0 0 {RESET_RELEASE_S:.3e} 0 {RESET_RELEASE_S + 10e-9:.3e} {supply})
VMODE mode_src 0 PWL(0 0 {MODE_ENTRY_S:.3e} 0 {MODE_ENTRY_S + 10e-9:.3e} {supply})
ACONTROL [clk_src rst_src mode_src] [dclk drst dmode] to_logic
.model to_logic adc_bridge in_low={supply / 2:.4f} in_high={supply / 2:.4f}

* tester comparator, strobed as CLK falls at the end of phase 1
VTESTREF tester_ref 0 {threshold:.6f}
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


def deck(setup, library, edges):
    supply = supply_of(setup)
    stop = decks.CLOCK_DELAY_S + (edges[-1] + 1) * decks.PERIOD_S
    measures = []
    for index, edge in enumerate(read_edges(edges)):
        for node in ["above", "done"] + [f"trim{bit}" for bit in range(trim.CODE_BITS)]:
            measures.append(f"meas tran {node}_{index} find v({node}) at={read_time(edge):.9e}")
        measures.append(f"meas tran vout_{index} find v(vout) when v(clk_src)={supply / 2:.4f} fall=1 "
                        f"td={strobe_search_from(edge):.9e}")
    saves = " ".join(["v(vout)", "v(clk_src)", "v(above)", "v(done)"] + [f"v(trim{bit})" for bit in range(trim.CODE_BITS)])
    return decks.channel(setup, initial={"vout": RAILED_OUTPUT_V}, title="impscf trim with trim_ctrl",
                         reltol=decks.SEARCH_RELTOL, trim=logic_lines(supply, library)) + f"""
.control
* XSPICE devices cut trtol from 7 to 1, which cost three times the time steps of the
* chained search. Keeping 7 gives this run the same step control as that search.
set xtrtol=7
save {saves}
tran {TIME_STEP_S} {stop:.9e} 0 {LARGEST_STEP_S}
{chr(10).join(measures)}
.endc
.end
"""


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


def check_comparator(reading, decision, progress=print):
    """The latched ABOVE against VOUT read at the strobe; a disagreement within the search tolerance is only reported."""
    margin = reading["vout_v"] - decks.VCM_V - trim.THRESHOLD_V
    if bool(reading["above"]) == trim.is_above(reading["vout_v"], decks.VCM_V):
        return
    text = (f"decision {decision}: ABOVE latched {reading['above']} with VOUT {1e6 * margin:+.1f} uV "
            f"from VCM + {1e3 * trim.THRESHOLD_V:.2f} mV at the strobe")
    if abs(margin) > trim.SEARCH_TOLERANCE_V:
        raise ClosedLoopError(text)
    progress(f"{text}, within the {1e6 * trim.SEARCH_TOLERANCE_V:.0f} uV search tolerance")


def replay(readings, progress=print):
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
                 f"{1e3 * (reading['vout_v'] - decks.VCM_V):+.4f} mV from VCM at the strobe, ABOVE {reading['above']}")
        check_comparator(reading, decide.count, progress)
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


def closed_loop_trim(setup, progress=print):
    """The production search run by trim_ctrl, checked against the search over the same ABOVE readings."""
    library = build_logic(setup.folder)
    progress(f"trim_ctrl built into {library.name} with vlnggen")
    edges = decision_edges()
    supply = supply_of(setup)
    figures, _ = spice.run(deck(setup, library, edges), workdir=setup.folder, keep="trim_logic.sp")

    # read the pins just before each decision and after the last
    readings = []
    for index, edge in enumerate(read_edges(edges)):
        code = sum(level(figures, f"trim{bit}_{index}", supply) << bit for bit in range(trim.CODE_BITS))
        readings.append({"edge": edge, "code": code,
                         "above": level(figures, f"above_{index}", supply),
                         "done": level(figures, f"done_{index}", supply),
                         "vout_v": reading_of(figures, f"vout_{index}")})

    code = replay(readings, progress)
    return {"code": code, "readings": readings, "cycles": edges[-1] + 1}
