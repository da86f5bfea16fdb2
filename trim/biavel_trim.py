#!/usr/bin/env python3
# ------------------------------------------------------------------------
# biavel_trim.py   production offset trim of one channel
# ------------------------------------------------------------------------
"""Production trim, run as a tester would on one mismatch sample.

The inputs are shorted at the body node and the 53.6 dB word is selected.
The deck is the channel bench fixture, with the pins set from the control
section.
The trim code is searched bit by bit at 27 C and 1.8 V on ngspice operating
points, with vb set for a 1 Hz high-pass corner. The chosen code is then
judged at the run's own temperature and supply. Offsets are divided by the
gain of the same word, measured at 40 Hz in the same run: the 53.6 dB gain
is taken at the chosen code, since an untrimmed offset of a millivolt
saturates out at mid-scale.
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from search import SearchError, input_referred, search  # noqa: E402
from spice_run import SimulationError, run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
MID_CODE = 32
WORD_35P5 = (0, 0)
WORD_53P6 = (1, 1)
CORNER_HZ = 1.0
SEARCH_STEPS = 10

# ------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------

# vb steps down from 1 V in 0.1 V steps until the response at the corner
# frequency is within 3 dB of the passband, then bisection closes on it, so
# no trial leaves Vpn floating far below the corner
VB_SEARCH = """\
let corner_ratio = (1/sqrt(2)) * sqrt(1 + (40/{corner})^2) / (40/{corner})
set corner_ratio = "$&corner_ratio"
set vb_low = 0
set vb_high = {vdd}
set vb_step = 1.0
while $vb_step > 0.15
  let vb_next = $vb_step - 0.1
  set vb_step = "$&vb_next"
  alter vvb dc = $vb_step
  ac lin 3 {corner} 40
  let response = mag(v(out)[0]) / mag(v(out)[2])
  if response > $corner_ratio
    set vb_low = $vb_step
    break
  end
  set vb_high = $vb_step
end
repeat {steps}
  let vb_try = ($vb_low + $vb_high) / 2
  set vb_try = "$&vb_try"
  alter vvb dc = $vb_try
  ac lin 3 {corner} 40
  let response = mag(v(out)[0]) / mag(v(out)[2])
  if response > $corner_ratio
    set vb_low = $vb_try
  else
    set vb_high = $vb_try
  end
end
let vb_found = ($vb_low + $vb_high) / 2
alter vvb dc = $&vb_found
print vb_found
"""

MEASURE_OFFSET = """\
op
let offset_v = v(out) - v(vref)
let vpp_vpn_uv = (v(elec) - v(xdut.xcore.vpn)) * 1e6
print offset_v vpp_vpn_uv
"""

MEASURE_GAIN = """\
ac lin 1 40 40
let gain_{tag} = mag(v(out)) / mag(v(signal) - v(offset))
print gain_{tag}
"""


def pin_alters(vdd, code, word):
    levels = {f"trim{bit}": (code >> bit) & 1 for bit in range(6)}
    levels |= {"gain1": word[0], "gain0": word[1]}
    return "".join(f"alter v{pin} dc = {vdd * level:g}\n" for pin, level in levels.items())


def deck(paths, title, temp, vdd, vref, control):
    return (f"* biavel trim: {title}\n"
            f".include {paths.header}\n"
            f".include {paths.netlist}\n"
            f".include {ROOT / 'spice' / 'biavel_chan.spice'}\n"
            f".include {ROOT / 'benches' / 'channel_fixture.spice'}\n"
            f".temp {temp:g}\n"
            f".param vdd={vdd:g} vref={vref:g}\n"
            f".control\n{control}.endc\n.end\n")


# ------------------------------------------------------------------------
# steps
# ------------------------------------------------------------------------

class Channel:
    """One mismatch sample of the channel, as the header and netlist give it."""

    def __init__(self, paths, vref):
        self.paths = paths
        self.vref = vref
        self.runs = 0

    def simulate(self, title, temp, vdd, vb, code, word, control, names):
        self.runs += 1
        control = pin_alters(vdd, code, word) + f"alter vvb dc = {vb:.9g}\n" + control
        text = deck(self.paths, title, temp, vdd, self.vref, control)
        return run(text, self.paths.folder, f"trim{self.runs:02d}", names)

    def setup(self, temp, vdd):
        """vb for the corner, and the 35.5 dB word's offset and gain at mid-scale."""
        control = (VB_SEARCH.format(corner=CORNER_HZ, vdd=vdd, steps=SEARCH_STEPS)
                   + MEASURE_OFFSET + MEASURE_GAIN.format(tag="low"))
        found = self.simulate(f"setup at {temp:g} C", temp, vdd, 0, MID_CODE, WORD_35P5, control,
                              ["vb_found", "offset_v", "vpp_vpn_uv", "gain_low"])

        # a search pinned at either end of vb's range never reached the corner
        if not vdd / 4096 < found["vb_found"] < vdd * (1 - 1 / 4096):
            raise SimulationError(f"vb found no {CORNER_HZ:g} Hz corner at {temp:g} C "
                                  f"(the search ended at {found['vb_found']:.4g} V)")
        return found

    def offset(self, temp, vdd, vb, code):
        return self.simulate(f"code {code} at {temp:g} C", temp, vdd, vb, code, WORD_53P6,
                             MEASURE_OFFSET, ["offset_v", "vpp_vpn_uv"])

    def judge(self, temp, vdd, vb, code):
        """Offset and 53.6 dB gain at the chosen code, where out sits near vref."""
        return self.simulate(f"judged code {code} at {temp:g} C", temp, vdd, vb, code, WORD_53P6,
                             MEASURE_OFFSET + MEASURE_GAIN.format(tag="high"),
                             ["offset_v", "vpp_vpn_uv", "gain_high"])


def trim(paths, temp, vdd, vref):
    channel = Channel(paths, vref)

    # search at 27 C and typical supply
    setup = channel.setup(TRIM_TEMP, TRIM_VDD)
    vb = setup["vb_found"]
    code, offsets = search(lambda trial: channel.offset(TRIM_TEMP, TRIM_VDD, vb, trial)["offset_v"])
    pretrim = input_referred(setup["offset_v"], setup["gain_low"])

    # judge at the run's conditions, with vb set for the corner there
    judged_at_trim = temp == TRIM_TEMP and vdd == TRIM_VDD
    vb_judged = vb if judged_at_trim else channel.setup(temp, vdd)["vb_found"]
    judged = channel.judge(temp, vdd, vb_judged, code)

    # the same draw must give the same offset at every step of one sample
    if judged_at_trim and abs(judged["offset_v"] - offsets[code]) > 1e-9:
        raise SimulationError(f"code {code} gave {offsets[code]:.6e} V in the search and "
                              f"{judged['offset_v']:.6e} V when judged: the mismatch draw moved")

    return {
        "trim_code": code,
        "offset_uv": input_referred(judged["offset_v"], judged["gain_high"]) * 1e6,
        "pretrim_uv": pretrim * 1e6,
        "vpp_vpn_uv": judged["vpp_vpn_uv"],
        "gain_53p6": judged["gain_high"],
        "vb_1hz": vb_judged,
        "simulations": channel.runs,
    }


# ------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------

def arguments(argv):
    environment = os.environ.get
    parser = argparse.ArgumentParser(description="Production trim of one biavel channel sample.")
    parser.add_argument("--header", default=environment("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=environment("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=environment("SIGNOFF_DIR"))
    parser.add_argument("--temp", type=float, default=environment("SIGNOFF_TEMP"))
    parser.add_argument("--vdd", type=float, default=environment("SIGNOFF_VDD"))
    parser.add_argument("--vref", type=float, default=environment("SIGNOFF_VREF"))
    found = parser.parse_args(argv)
    absent = [name for name, value in vars(found).items() if value in (None, "")]
    if absent:
        parser.error("missing " + ", ".join(absent) + " (give them, or run under signoff)")
    for name in ("header", "netlist"):
        if not Path(getattr(found, name)).is_file():
            parser.error(f"{name} file {getattr(found, name)} does not exist")
    return found


def main(argv=None):
    paths = arguments(argv)
    Path(paths.folder).mkdir(parents=True, exist_ok=True)
    try:
        result = trim(paths, paths.temp, paths.vdd, paths.vref)
    except (SimulationError, SearchError) as error:
        print(f"biavel_trim: {error}", file=sys.stderr)
        return 1
    (Path(paths.folder) / "trim_code.txt").write_text(f"trim_code = {result['trim_code']}\n")
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
