#!/usr/bin/env python3
# Trim DAC scale over mismatch
import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import blocks, cli, decks, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
LOW_CODE = 0
HIGH_CODE = 63
ZERO_CODE = 32
ALL_CODES = list(range(64))
FIRST_SEED = 1
DRAWS = 50
GLOBALS = spice.COMBINED / "continuous" / "models_global.spice"

# Offset at the channel output per volt of follower offset: 1 + C2/C3 plus the stray
# charge of node b, read from the trimrange rows of the CI run of commit 9d2afbe
# against this follower on the same netlist at each corner.
CHANNEL_GAIN = {"tt": 2.123, "ss": 2.107, "ff": 2.140}

# Blocks by instance path, first match wins
BLOCKS = [
    (r"xbias\.xcore\.xmn", "bias core nfets"),
    (r"xbias\.xcore\.xmp", "bias core pfet mirror"),
    (r"xbias\.xcore\.xr[bp]", "bias core resistors"),
    (r"xbias\.xcore\.xms", "bias start-up"),
    (r"xbias\.x(mb|rib)", "IB mirror"),
    (r"xbias\.xamp\.", "V-to-I amplifier"),
    (r"xbias\.xvtoi\.xrt\d", "R_T"),
    (r"xbias\.xvtoi\.x(m|rd|rit)", "V-to-I pfets"),
    (r"xbias\.xvtoi\.", "V-to-I compensation"),
    (r"xota\.x(mb|rb)$", "OTA IB diode"),
    (r"xota\.x(mt|rt)\d", "OTA tail"),
    (r"xota\.xm[12]", "OTA input pair"),
    (r"xota\.xm[34]", "OTA load"),
    (r"xota\.x(m5|m6|r6|rz)", "OTA second stage"),
    (r"xota\.xtrim\.xd\d", "DAC reference diode"),
    (r"xota\.xtrim\.xu", "DAC units"),
]


class SensitivityError(RuntimeError):
    pass


# kit mismatch


def kit_constants(text=None):
    """The kit's mismatch constants that this script uses, read from its global parameters."""
    text = GLOBALS.read_text() if text is None else text
    names = {"nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8", "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
             "body": "sw_mm_sky130_fd_pr__res_high_po", "head": "sw_mm_sky130_fd_pr__res_generic_po_head"}
    constants = {}
    for key, name in names.items():
        match = re.search(rf"^\+?\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise SensitivityError(f"the kit's global parameters give no {name}")
        constants[key] = float(match[1])
    return constants


def mos_sigma_v(kind, w, l, constants):
    """Threshold sigma of one instance, as the kit's delvto draws it (w and l in um)."""
    if kind == "nfet":
        # The nfet's draw is scaled with the rest of its delvto by these geometry terms.
        shape = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        return constants["nfet"] * shape / math.sqrt(w * l)
    if kind == "pfet":
        return constants["pfet"] / math.sqrt(w * l)
    raise SensitivityError(f"no threshold mismatch for {kind}")


def resistor_sigmas(body_w, body_l, head_w, constants):
    """Relative sigma of the body and of the head of one res_high_po, from their drawn sizes."""
    return constants["body"] / math.sqrt(body_w * body_l), constants["head"] / math.sqrt(head_w)


# devices of the netlist


def subcircuits(netlist):
    found = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)[^\n]*\n(.*?)^\s*\.ends", netlist, re.I | re.M | re.S):
        found[match[1].lower()] = match[2]
    return found


def instance_size(line, name):
    match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", line, re.I)
    return float(match[1]) if match else None


def devices(netlist, top=(("xbias", "impscf_bias"), ("xota", "impscf_ota"))):
    """Every transistor and poly resistor under the top instances, with its path and size."""
    cells = subcircuits(netlist)
    if "impscf_trimdac" not in cells:
        cells.update(subcircuits((spice.CELLS / "impscf_trimdac.spice").read_text()))
    found = []

    def walk(path, cell):
        if cell not in cells:
            raise SensitivityError(f"the netlist defines no {cell}")
        for line in cells[cell].splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("x"):
                continue
            name = f"{path}.{words[0].lower()}"
            model = next((word.lower() for word in words[1:] if not "=" in word
                          and (word.lower().startswith("sky130_") or word.lower() in cells)), None)
            if model is None:
                raise SensitivityError(f"no model or subcircuit for {name}")
            if model in cells:
                walk(name, model)
            elif model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
                found.append({"path": name, "kind": model.split("__")[1][:4],
                              "w": instance_size(line, "w"), "l": instance_size(line, "l")})
            elif model == "sky130_fd_pr__res_high_po":
                found.append({"path": name, "kind": "res", "w": instance_size(line, "w"),
                              "l": instance_size(line, "l")})

    for instance, cell in top:
        walk(instance, cell)
    return found


def block_of(path):
    for pattern, block in BLOCKS:
        if re.match(pattern, path):
            return block
    raise SensitivityError(f"no block for {path}")


# follower deck


def follower_lines(setup):
    return ["* impscf DAC scale sensitivity", setup.header, setup.netlist, blocks.trimdac_include(setup.netlist),
            "VDD vdd 0 {vdd}", f"VCM vcm 0 {decks.VCM_V}", decks.trim_sources(LOW_CODE),
            "Xbias vdd 0 vcm ib it impscf_bias",
            "Xota out vcm out ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 impscf_ota",
            "Cload out 0 2p"]


def code_ops(vdd, label):
    """Operating points at the low and the high code, printed as LABEL_low and LABEL_high."""
    lines = []
    for code, tag in ((LOW_CODE, "low"), (HIGH_CODE, "high")):
        lines += [f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += ["op", f"let {label}_{tag} = v(out) - v(vcm)", f"print {label}_{tag}"]
    return lines


def handles(device):
    """ngspice handles of a device's mismatching parts, each with its kind of shift."""
    path = device["path"]
    if device["kind"] == "res":
        return [(f"@r.{path}.rbody[resistance]", "body"), (f"@r.{path}.rhead[resistance]", "head")]
    return [(f"@m.{path}.msky130_fd_pr__{device['kind']}_01v8[delvto]", "vth")]


def sensitivity_deck(setup, parts, vdd):
    """One run: the nominal scale, then each part shifted by plus and minus its own sigma."""
    control = code_ops(vdd, "nominal")
    for index, part in enumerate(parts):
        handle, base, sigma = part["handle"], part["base"], part["sigma"]
        for sign, tag in ((1, "up"), (-1, "down")):
            value = base + sign * sigma if part["shift"] == "vth" else base * (1 + sign * sigma)
            control.append(f"alter {handle} = {value:.10e}")
            control += code_ops(vdd, f"p{index}_{tag}")
        control.append(f"alter {handle} = {base:.10e}")
    return "\n".join(follower_lines(setup)) + "\n.options reltol=1e-6 vntol=1e-10\n.control\n" \
        + "\n".join(control) + "\n.endc\n.end\n"


def base_values(setup, parts, resistors, folder):
    """Unshifted value of every part, and the drawn body and head sizes of each resistor, from ngspice."""
    control = ["op"]
    for index, part in enumerate(parts):
        control += [f"let base_{index} = {part['handle']}", f"print base_{index}"]
    for index, path in enumerate(resistors):
        control += [f"let bw_{index} = @r.{path}.rbody[w]", f"let bl_{index} = @r.{path}.rbody[l]",
                    f"let hw_{index} = @r.{path}.rhead[w]", f"print bw_{index} bl_{index} hw_{index}"]
    wanted = [f"base_{k}" for k in range(len(parts))]
    wanted += [f"{key}_{k}" for k in range(len(resistors)) for key in ("bw", "bl", "hw")]
    deck = "\n".join(follower_lines(setup)) + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    figures, _ = run_figures(deck, folder, "base", wanted)
    for index, part in enumerate(parts):
        part["base"] = figures[f"base_{index}"]
    # ngspice reports these sizes in metres
    return {path: (1e6 * figures[f"bw_{k}"], 1e6 * figures[f"bl_{k}"], 1e6 * figures[f"hw_{k}"])
            for k, path in enumerate(resistors)}


def run_figures(deck, folder, name, wanted):
    try:
        return blocks.simulate(deck, folder, name, wanted)
    except blocks.BenchError as error:
        raise SensitivityError(str(error)) from error


def representatives(listed):
    """One unit of each group of identical DAC units, with the group's count.

    The units of one bit, and the diode's units, share their nets and sizes, so each
    has the same sensitivity, and the group's sigma is the representative's times the
    square root of the count.
    """
    groups = {}
    for device in listed:
        match = re.match(r"(xota\.xtrim\.x(d|u\d)_?)(\d+)(\..*)$", device["path"])
        key = (match[1], match[4]) if match else (device["path"], "")
        groups.setdefault(key, []).append(device)
    chosen = []
    for members in groups.values():
        first = dict(members[0])
        first["count"] = len(members)
        chosen.append(first)
    return chosen


def mismatch_parts(setup, folder, constants):
    # The DAC's steering switches and gates carry the unit currents through without setting them.
    listed = [device for device in devices(setup.netlist)
              if not device["path"].startswith("xota.xtrim.") or re.match(r"xota\.xtrim\.x(d|u)", device["path"])]
    listed = representatives(listed)
    parts = []
    for device in listed:
        for handle, shift in handles(device):
            parts.append({"device": device["path"], "block": block_of(device["path"]), "handle": handle,
                          "shift": shift, "count": device["count"]})
    resistors = [device["path"] for device in listed if device["kind"] == "res"]
    sizes = base_values(setup, parts, resistors, folder)
    kinds = {device["path"]: device for device in listed}
    for part in parts:
        device = kinds[part["device"]]
        if device["kind"] == "res":
            body_w, body_l, head_w = sizes[device["path"]]
            part["sigma"] = dict(zip(("body", "head"), resistor_sigmas(body_w, body_l, head_w, constants)))[part["shift"]]
        else:
            part["sigma"] = mos_sigma_v(device["kind"], device["w"], device["l"], constants)
    return parts


def shares(parts, figures):
    """Each part's relative change of the scale per sigma, from the central difference."""
    nominal = figures["nominal_high"] - figures["nominal_low"]
    if not nominal > 0:
        raise SensitivityError(f"the nominal scale is {nominal:.4g} V, not positive")
    for index, part in enumerate(parts):
        up = figures[f"p{index}_up_high"] - figures[f"p{index}_up_low"]
        down = figures[f"p{index}_down_high"] - figures[f"p{index}_down_low"]
        part["relative"] = (up - down) / (2 * nominal)
    return nominal


def by_block(parts):
    """Quadrature sums by device and by block, largest first."""
    per_device, per_block = {}, {}
    for part in parts:
        per_device.setdefault((part["block"], part["device"]), 0.0)
        per_device[(part["block"], part["device"])] += part["count"] * part["relative"] ** 2
    for (block, _), square in per_device.items():
        per_block[block] = per_block.get(block, 0.0) + square
    devices_sorted = sorted(((math.sqrt(v), block, device) for (block, device), v in per_device.items()), reverse=True)
    blocks_sorted = sorted(((math.sqrt(v), block) for block, v in per_block.items()), reverse=True)
    total = math.sqrt(sum(per_block.values()))
    return devices_sorted, blocks_sorted, total


def measure(setup, parts, vdd, folder):
    """Run the shifts of the given parts and fill in each part's relative change of the scale."""
    wanted = ["nominal_low", "nominal_high"] + [f"p{k}_{tag}_{side}" for k in range(len(parts))
                                                 for tag in ("up", "down") for side in ("low", "high")]
    figures, _ = run_figures(sensitivity_deck(setup, parts, vdd), folder, "sensitivity", wanted)
    return shares(parts, figures)


def sensitivity(corner, folder):
    constants = kit_constants()
    setup = decks.from_corner(corner, folder)
    parts = mismatch_parts(setup, folder, constants)
    print(f"{len(parts)} mismatching parts in impscf_bias and impscf_ota (schematic), "
          f"each shifted by its own sigma from the kit", flush=True)
    return parts, measure(setup, parts, corner.vdd, folder)


# Monte Carlo


def die_figures(offsets, gain):
    """Scale, ranges and largest step at the channel output from a die's follower offsets at codes 0 to 63."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (64,) or not np.all(np.isfinite(offsets)):
        raise SensitivityError("a die needs a finite follower offset at each of the 64 codes")
    steps = np.diff(offsets)
    if np.any(steps <= 0):
        raise SensitivityError(f"the offset falls between codes {int(np.argmin(steps))} and "
                               f"{int(np.argmin(steps)) + 1}: the code map is not the DAC's")
    return {"scale_v": float(offsets[HIGH_CODE] - offsets[LOW_CODE]),
            "range_down_v": gain * float(offsets[ZERO_CODE] - offsets[LOW_CODE]),
            "range_up_v": gain * float(offsets[HIGH_CODE] - offsets[ZERO_CODE]),
            "step_max_v": gain * float(steps.max()), "step_max_code": int(np.argmax(steps))}


def monte_carlo(corner, folder, draws, first_seed, extracted):
    rows = []
    for seed in range(first_seed, first_seed + draws):
        setup = decks.from_corner(corner, folder / "draws", seed, extracted=extracted)
        try:
            offsets = blocks.follower_codes(setup, folder / "draws", ALL_CODES, name=f"seed{seed}")
        except blocks.BenchError as error:
            raise SensitivityError(str(error)) from error
        row = die_figures(offsets, CHANNEL_GAIN[corner.process])
        rows.append({"seed": seed, **row})
        if (seed - first_seed) % 10 == 9:
            print(f"{seed - first_seed + 1} of {draws} draws", flush=True)
    scales = np.array([row["scale_v"] for row in rows])
    return rows, scales


def summary(rows, scales):
    relative = scales / scales.mean() - 1
    return {"sigma": float(np.std(relative, ddof=1)), "low": float(relative.min()), "high": float(relative.max()),
            "least_range_v": min(min(row["range_down_v"], row["range_up_v"]) for row in rows),
            "largest_step_v": max(row["step_max_v"] for row in rows)}


def main():
    parser = argparse.ArgumentParser(description="Sensitivities and Monte Carlo spread of the trim DAC's scale.")
    parser.add_argument("--corner", default="tt", help="tt, ss or ff, each at its own supply and temperature")
    parser.add_argument("--draws", default=str(DRAWS))
    parser.add_argument("--seed", default=str(FIRST_SEED), help="first mismatch seed")
    parser.add_argument("--extracted", action="store_true", help="Monte Carlo on the extracted impscf_ota")
    parser.add_argument("--skip-sensitivity", action="store_true")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    if arguments.corner not in CORNERS:
        cli.fail(f"unknown corner {arguments.corner!r}; allowed: {', '.join(CORNERS)}")
    corner = cli.corner_from(arguments.corner)
    draws = cli.whole_number(arguments.draws, "DRAWS")
    if draws < 2:
        cli.fail(f"DRAWS must be 2 or more for a spread, not {draws}")
    first_seed = cli.whole_number(arguments.seed, "SEED")
    folder = Path(arguments.folder or ROOT / "build" / "dac_scale" / arguments.corner)
    source = "extracted impscf_ota, schematic impscf_bias" if arguments.extracted else "schematic"
    record = {"corner": str(corner), "draws": draws, "first_seed": first_seed, "source": source}

    try:
        # deterministic shifts, one device part at a time
        if not arguments.skip_sensitivity:
            print(f"sensitivities at {corner}", flush=True)
            parts, nominal = sensitivity(corner, folder / "sensitivity")
            devices_sorted, blocks_sorted, total = by_block(parts)
            print(f"nominal scale {1e3 * nominal:.4f} mV at the follower (codes {LOW_CODE} to {HIGH_CODE})")
            print(f"{'block':<28}{'sigma %':>9}{'share %':>9}")
            for value, block in blocks_sorted:
                print(f"{block:<28}{100 * value:>9.3f}{100 * value ** 2 / total ** 2:>9.1f}")
            print(f"{'quadrature sum':<28}{100 * total:>9.3f}")
            print("largest devices:")
            for value, block, device in devices_sorted[:12]:
                print(f"  {device:<34}{block:<28}{100 * value:>8.3f} %")
            record.update({"nominal_scale_v": nominal, "quadrature_sigma": total,
                           "blocks": [{"block": b, "sigma": v} for v, b in blocks_sorted],
                           "parts": parts})

        # mismatch draws of the whole
        print(f"Monte Carlo: {draws} draws from seed {first_seed}, {source}", flush=True)
        rows, scales = monte_carlo(corner, folder, draws, first_seed, arguments.extracted)
        figures = summary(rows, scales)
        print(f"scale sigma {100 * figures['sigma']:.2f} % (from {100 * figures['low']:+.1f} to "
              f"{100 * figures['high']:+.1f} %), mean {1e3 * scales.mean():.4f} mV")
        print(f"predicted least range {1e3 * figures['least_range_v']:.3f} mV, "
              f"largest step {1e3 * figures['largest_step_v']:.4f} mV")
        record.update({"monte_carlo": figures, "dies": rows})
    except (SensitivityError, FileNotFoundError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "scale.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"figures in {path}")


if __name__ == "__main__":
    main()
