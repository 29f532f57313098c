#!/usr/bin/env python3
# Bias currents that impscf_bias gives the OTA
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from impscf import cli, spice  # noqa: E402

CORNERS = {name: spice.Corner(name, vdd, temp) for name, (vdd, temp) in cli.PROCESS_CORNERS.items()}
WORK = ROOT / "build" / "bias_currents"


def deck(corner):
    # Load the bias with the OTA as the channel does, in the gain bench's DC loop, and
    # read each current through a zero-volt source between the two cells.
    return (
        f"impscf_bias into impscf_ota\n{spice.header(corner)}"
        + spice.cell_includes(["impscf_bias", "impscf_ota"])
        + """Vdd vdd 0 {vdd}
Vcm vcm 0 0.9
Xbias vdd 0 vcm ib_bias it_bias impscf_bias
Vib ib_bias ib 0
Vit it_bias it 0
Vtrim5 trim5 0 {vdd}
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0
Xota inn vcm out ib it trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 impscf_ota
Rdc out inn 1
.control
op
let ib_ua = i(vib) * 1e6
let it_ua = i(vit) * 1e6
let ib_v = v(ib)
let it_v = v(it)
let out_v = v(out)
echo "ib_ua = $&ib_ua"
echo "it_ua = $&it_ua"
echo "ib_v = $&ib_v"
echo "it_v = $&it_v"
echo "out_v = $&out_v"
.endc
.end
"""
    )


def main():
    print(f"{'corner':<8}{'IB (uA)':>10}{'IT (uA)':>10}{'IB (V)':>10}{'IT (V)':>10}{'OUT (V)':>10}", flush=True)
    for name, corner in CORNERS.items():
        figures, _ = spice.run(deck(corner), workdir=WORK / name)
        missing = [key for key in ("ib_ua", "it_ua", "ib_v", "it_v", "out_v") if key not in figures]
        if missing:
            raise SystemExit(f"error: {name}: no figure for {', '.join(missing)} (see {WORK / name})")
        if abs(figures["out_v"] - 0.9) > 0.02:
            raise SystemExit(f"error: {name}: OUT sits at {figures['out_v']:.4f} V, not at 0.9 V")
        if figures["ib_ua"] <= 0 or figures["it_ua"] <= 0:
            raise SystemExit(f"error: {name}: a bias current flows the wrong way")
        print(f"{name:<8}{figures['ib_ua']:>10.4f}{figures['it_ua']:>10.4f}{figures['ib_v']:>10.4f}{figures['it_v']:>10.4f}"
              f"{figures['out_v']:>10.4f}", flush=True)


if __name__ == "__main__":
    main()
