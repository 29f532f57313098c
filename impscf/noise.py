"""Channel output noise estimate."""

import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

FS = 256e3
C2 = 200e-15
C3 = 200e-15
CA = 4e-12

# Largest share of the folded power that may lie above the last frequency
TAIL_LIMIT = 0.02


class SpectrumError(ValueError):
    pass


def check_spectrum(freq, density, fs=FS):
    """Return the spectrum as float arrays, or raise on anything that cannot be integrated."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or density.ndim != 1:
        raise SpectrumError("frequency and density must be one-dimensional")
    if freq.size < 2:
        raise SpectrumError(f"spectrum has {freq.size} points, at least 2 are needed")
    if freq.size != density.size:
        raise SpectrumError(f"{freq.size} frequencies but {density.size} densities")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise SpectrumError("spectrum holds NaN or infinite values")
    if freq[0] <= 0:
        raise SpectrumError(f"lowest frequency {freq[0]:g} Hz is not positive")
    if np.any(np.diff(freq) <= 0):
        raise SpectrumError("frequency axis is not strictly increasing")
    if np.any(density <= 0):
        raise SpectrumError("density must be positive at every frequency")
    if freq[0] >= fs / 2 or freq[-1] < fs / 2:
        raise SpectrumError(f"spectrum {freq[0]:g} to {freq[-1]:g} Hz does not span 0 to fs/2 = {fs / 2:g} Hz")
    return freq, density


def interpolate(freq, density, points):
    """Density at the given points, straight in log-log, zero outside the spectrum."""
    values = np.exp(np.interp(np.log(np.clip(points, freq[0], freq[-1])), np.log(freq), np.log(density)))
    return np.where((points < freq[0]) | (points > freq[-1]), 0.0, values)


def offset_gain(freq, c2=C2, c3=C3, ca=CA, fs=FS):
    """Magnitude of the transfer from the OTA's input voltage to the output samples.

    The charge on the summing node at the end of phase 1 gives
    (CA + C3) vout[n] = CA vout[n-1] + (CA + C2 + C3) vn[n] - CA vn[n-1],
    with vn the voltage in series with the inverting input.
    """
    delay = np.exp(-2j * np.pi * np.asarray(freq, dtype=float) / fs)
    return np.abs(((ca + c2 + c3) - ca * delay) / ((ca + c3) - ca * delay))


def baseband(lowest, fs=FS, points=1025):
    """Integration grid from the lowest frequency to fs/2, dense in log and in linear steps."""
    grid = np.concatenate([np.geomspace(lowest, fs / 2, points // 2), np.linspace(lowest, fs / 2, points)])
    return np.unique(grid)


def fold(freq, density, fs=FS, chunk=256):
    """Alias a one-sided density (V^2/Hz) into 0 to fs/2 and return (grid, folded density)."""
    freq, density = check_spectrum(freq, density, fs)
    grid = baseband(freq[0], fs)
    folded = interpolate(freq, density, grid)

    # Add every image band k fs - f and k fs + f up to the last frequency
    images = int(np.ceil(freq[-1] / fs)) + 1
    for start in range(1, images + 1, chunk):
        orders = np.arange(start, min(start + chunk, images + 1))[:, None] * fs
        folded += interpolate(freq, density, orders - grid).sum(axis=0)
        folded += interpolate(freq, density, orders + grid).sum(axis=0)

    # Refuse a spectrum that stops before it has rolled off
    total = np.trapezoid(folded, grid)
    tail = density[-1] * freq[-1]
    if tail > TAIL_LIMIT * total:
        raise SpectrumError(
            f"density at {freq[-1]:g} Hz still carries {tail / total:.1%} of the folded power; extend the spectrum"
        )
    return grid, folded


def sampled_output_power(freq, density, fs=FS, c2=C2, c3=C3, ca=CA):
    """Output sample variance (V^2) of an OTA input-referred density (V^2/Hz) after sampling."""
    grid, folded = fold(freq, density, fs)
    return float(np.trapezoid(offset_gain(grid, c2, c3, ca, fs) ** 2 * folded, grid))


def ktc_power(temp_c, c2=C2, c3=C3, ca=CA):
    """Output sample variance (V^2) of the switches' sampled kT/C noise.

    Each of C2 and C3 is sampled twice a period, so the charge dumped into the
    summing node each period has variance 2kT(C2 + C3). It passes through
    vout[n] = (CA vout[n-1] - q[n]) / (CA + C3), whose white-noise variance is
    2kT(C2 + C3) / (C3 (2 CA + C3)). For C2 = C3 = C and CA = 20 C this is 4kT/(41 C).
    """
    if not np.isfinite(temp_c) or temp_c <= -KELVIN:
        raise SpectrumError(f"temperature {temp_c} C is not physical")
    if min(c2, c3, ca) <= 0:
        raise SpectrumError("capacitors must be positive")
    kt = BOLTZMANN * (temp_c + KELVIN)
    return 2 * kt * (c2 + c3) / (c3 * (2 * ca + c3))


def estimate(freq, density, flicker, temp_c, c2=C2, c3=C3, ca=CA, fs=FS):
    """Parts of the output noise in V rms: OTA broadband, OTA flicker, kT/C and their total.

    density is the OTA's input-referred power density, already shaped by the
    closed-loop bandwidth of phase 1, and flicker is its 1/f share.
    """
    freq, density = check_spectrum(freq, density, fs)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != density.shape or not np.all(np.isfinite(flicker)):
        raise SpectrumError("flicker density must match the spectrum and be finite")
    if np.any(flicker < 0) or np.any(flicker > density * (1 + 1e-9)):
        raise SpectrumError("flicker density must lie between zero and the total density")

    # Split the OTA noise so both parts stay positive for the log interpolation
    floor = density * 1e-12
    total = sampled_output_power(freq, density, fs, c2, c3, ca)
    flicker_power = sampled_output_power(freq, np.maximum(flicker, floor), fs, c2, c3, ca)
    flicker_power = min(flicker_power, total)
    broadband_power = total - flicker_power
    ktc = ktc_power(temp_c, c2, c3, ca)
    return {
        "ota": np.sqrt(broadband_power),
        "flicker": np.sqrt(flicker_power),
        "ktc": np.sqrt(ktc),
        "out": np.sqrt(total + ktc),
    }


# ngspice .noise output


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path} is missing")
    head, marker, values = path.read_text().partition("Values:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", head, re.M)
    if not marker or not count or not points or "Variables:\n" not in head:
        raise SpectrumError(f"{path.name} is not an ngspice ASCII raw file")
    if re.search(r"^Flags:.*complex", head, re.M):
        raise SpectrumError(f"{path.name} holds complex vectors")
    count, points = int(count[1]), int(points[1])

    # Check the table against the header
    rows = [line.split() for line in head.partition("Variables:\n")[2].strip().splitlines()]
    names = [row[1] for row in rows if len(row) >= 2]
    if len(names) != count or len(set(names)) != count:
        raise SpectrumError(f"{path.name} lists {len(names)} distinct variables, its header says {count}")
    tokens = values.split()
    if points < 1 or len(tokens) != points * (count + 1):
        raise SpectrumError(f"{path.name} holds {len(tokens)} values, {points * (count + 1)} expected")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise SpectrumError(f"{path.name} holds a value that is not a number") from error
    if np.any(table[:, 0] != np.arange(points)):
        raise SpectrumError(f"{path.name} has its points out of order")
    return dict(zip(names, table[:, 1:].T))


def device_densities(vectors):
    """Output power densities (V^2/Hz) of each noisy device, as {device: (total, flicker)}.

    Devices are named as ngspice names them, without the onoise prefix
    (m.xota.xm1a.msky130_fd_pr__nfet_01v8, r.xota.xrz.rbody).
    """
    if "onoise_spectrum" not in vectors:
        raise SpectrumError("no onoise_spectrum; the raw file is not the noise1 plot")
    spectrum = np.asarray(vectors["onoise_spectrum"], dtype=float)
    names = [name for name in vectors if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    known = set(names)

    # Keep each device's total and drop its parts (.id, .1overf, _thermal and so on)
    def is_part(name):
        return any(name[:cut] in known for cut in range(len(name)) if name[cut] in "._" and cut > len("onoise_"))

    devices = {}
    for name in names:
        if is_part(name):
            continue
        flicker = vectors.get(name + ".1overf", vectors.get(name + "_1overf", np.zeros(spectrum.size)))
        total = np.asarray(vectors[name], dtype=float) ** 2
        flicker = np.asarray(flicker, dtype=float) ** 2
        if not (np.all(np.isfinite(total)) and np.all(np.isfinite(flicker))):
            raise SpectrumError(f"{name} holds NaN or infinite densities")
        devices[name[len("onoise_"):]] = (total, flicker)
    if not devices:
        raise SpectrumError("the raw file holds no per-device densities")

    # Check that the devices account for the whole output density
    added = sum(total for total, _ in devices.values())
    if not np.all(np.isfinite(spectrum)) or np.any(spectrum <= 0):
        raise SpectrumError("onoise_spectrum is not positive and finite")
    if np.max(np.abs(added / spectrum**2 - 1)) > 1e-6:
        raise SpectrumError("per-device densities do not add up to onoise_spectrum")
    return devices


def instance_of(device):
    """Top-level instance that holds a device (xota for m.xota.xm1a.msky130_fd_pr__nfet_01v8)."""
    parts = device.split(".")
    return parts[1] if len(parts) > 2 else ""


def silent_resistors(devices):
    """Resistors whose output density is zero at some frequency."""
    return sorted(name for name, (total, _) in devices.items() if name.startswith("r.") and np.any(total <= 0))


# capacitor array


def array_capacitors(netlist, cell="impscf_sc"):
    """Units of C2, C3 and CA in the switched-capacitor cell, as instance names by part."""
    body = re.search(rf"^\s*\.subckt\s+{cell}\b.*?$(.*?)^\s*\.ends\b", netlist, re.I | re.M | re.S)
    if not body:
        raise SpectrumError(f"the netlist defines no {cell}")
    plates = {"C2": {"b", "a2"}, "C3": {"b", "a3"}, "CA": {"vx", "vout"}}
    units = {part: [] for part in plates}
    for line in body[1].splitlines():
        match = re.match(r"\s*(x\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_[12]\b", line, re.I)
        if not match:
            continue
        for part, nodes in plates.items():
            if {match[2].lower(), match[3].lower()} == nodes:
                units[part].append(match[1].lower())
    empty = [part for part, names in units.items() if not names]
    if empty:
        raise SpectrumError(f"{cell} has no unit of {', '.join(empty)}")
    return units
