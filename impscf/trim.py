"""Production offset trim: successive approximation with a rounding threshold."""

CODE_BITS = 6
ZERO_CODE = 32
NOMINAL_STEP_V = 0.44e-3
THRESHOLD_V = NOMINAL_STEP_V / 2

FIRST_WAIT_CYCLES = 240
NEXT_WAIT_CYCLES = 125
POWER_UP_WAIT_CYCLES = 190


class TrimError(ValueError):
    pass


def is_above(output_v, vcm_v, threshold_v=THRESHOLD_V):
    """The tester's comparison: output above VCM plus half a nominal step."""
    return output_v - vcm_v > threshold_v


def trial_codes(bits=CODE_BITS):
    """Walk the decisions: yields each trial code and takes the ABOVE answer back by send()."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        above = yield trial
        if above is None:
            raise TrimError(f"no decision given for trial code {trial}")
        # A higher code raises the output, so an output above the threshold clears the bit.
        code = trial if not above else code
    return code


def search(decide, bits=CODE_BITS):
    """Run the search with decide(trial_code) -> above; returns (code, [(trial, above)])."""
    history = []
    walk = trial_codes(bits)
    trial = next(walk)
    while True:
        above = bool(decide(trial))
        history.append((trial, above))
        try:
            trial = walk.send(above)
        except StopIteration as stop:
            return stop.value, history


def wait_cycles(decision_index):
    """Clock cycles to wait before a decision, counted from trim-mode entry or the last code change."""
    if decision_index < 0 or decision_index >= CODE_BITS:
        raise TrimError(f"decision {decision_index} is outside 0 to {CODE_BITS - 1}")
    return FIRST_WAIT_CYCLES if decision_index == 0 else NEXT_WAIT_CYCLES


def code_bits(code, bits=CODE_BITS):
    """TRIM pin levels, most significant first."""
    if not 0 <= code < (1 << bits):
        raise TrimError(f"code {code} is outside 0 to {(1 << bits) - 1}")
    return [(code >> bit) & 1 for bit in reversed(range(bits))]


def search_errors(searched, readings, correction_v=0.0):
    """The search's value at each accurately read code, less its correction and that reading."""
    if not readings:
        raise TrimError("no accurate reading to compare the search with")
    missing = sorted(set(readings) - set(searched))
    if missing:
        raise TrimError(f"the search never read code {', '.join(map(str, missing))}")
    return {code: searched[code] - correction_v - value for code, value in readings.items()}


def compared_codes(code, searched):
    """Codes at which the search error is taken: the chosen code, or the last trial when the correction used it."""
    if code != ZERO_CODE and code in searched:
        return [code]
    others = [trial for trial in searched if trial != ZERO_CODE]
    if not others:
        raise TrimError("the search read no code but 32")
    return [others[-1]]
