# ------------------------------------------------------------------------
# test_trim.py   production trim search and simulator reading
# ------------------------------------------------------------------------
import contextlib
import io
import os
import stat
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "trim"))

import biavel_trim  # noqa: E402
from search import SearchError, input_referred, search  # noqa: E402
from spice_run import SimulationError, figures  # noqa: E402

LSB = 95e-6
GAIN = 478.6


def linear(offset, lsb=LSB, gain=GAIN):
    return lambda code: gain * (offset + (code - 32) * lsb)


def best_by_scan(curve):
    return min(range(64), key=lambda code: (abs(curve(code)), code))


# ------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------

class Search(unittest.TestCase):

    def test_finds_the_scanned_best_over_the_span(self):
        for step in range(-330, 331):
            offset = step * 9.7e-6
            curve = linear(offset)
            code, _ = search(curve)
            self.assertEqual(code, best_by_scan(curve), f"offset {offset:.3e} V")

    def test_positive_offset_lowers_the_code(self):
        code, offsets = search(linear(1.3e-3))
        self.assertEqual(code, 18)
        self.assertAlmostEqual(offsets[18] / GAIN, -30e-6, delta=1e-9)

    def test_negative_offset_raises_the_code(self):
        code, _ = search(linear(-1.3e-3))
        self.assertEqual(code, 46)

    def test_best_code_past_the_crossing(self):
        # code 40 leaves -0.9 LSB, code 41 leaves +0.1 LSB: sign decisions alone stop at 40
        curve = linear(-(8 + 0.9) * LSB)
        code, offsets = search(curve)
        self.assertLessEqual(offsets[40], 0)
        self.assertGreater(offsets[41], 0)
        self.assertEqual(code, 41)

    def test_lower_neighbour_kept_when_smaller(self):
        curve = linear(-(8 + 0.2) * LSB)
        self.assertEqual(search(curve)[0], 40)

    def test_unequal_steps_at_the_mid_scale_carry(self):
        steps = [LSB] * 63
        steps[31] = 1.5 * LSB
        table = [sum(steps[:code]) - sum(steps[:32]) for code in range(64)]
        for offset in (0.3 * LSB, 0.7 * LSB, -0.2 * LSB, 1.1 * LSB):
            curve = lambda code, offset=offset: GAIN * (offset + table[code])  # noqa: E731
            self.assertEqual(search(curve)[0], best_by_scan(curve), f"offset {offset:.3e}")

    def test_offsets_past_the_span_stop_at_the_ends(self):
        self.assertEqual(search(linear(5e-3))[0], 0)
        self.assertEqual(search(linear(-5e-3))[0], 63)

    def test_each_code_is_simulated_once(self):
        calls = []
        curve = linear(0.5e-3)
        search(lambda code: calls.append(code) or curve(code))
        self.assertEqual(len(calls), len(set(calls)))
        self.assertLessEqual(len(calls), 8)

    def test_input_referred_divides_by_the_measured_gain(self):
        self.assertAlmostEqual(input_referred(0.0479, 479.0), 1e-4)
        self.assertAlmostEqual(input_referred(-0.0479, 239.5), -2e-4)
        with self.assertRaises(SearchError):
            input_referred(0.01, 0.0)


# ------------------------------------------------------------------------
# simulator output
# ------------------------------------------------------------------------

class Reading(unittest.TestCase):

    def read(self, case):
        return figures((CASES / case).read_text(), ["offset_v", "vpp_vpn_uv"])

    def test_values_are_read(self):
        text = "Doing analysis\noffset_v = -1.250000e-03\nvpp_vpn_uv = 2.5\n"
        self.assertEqual(figures(text, ["offset_v", "vpp_vpn_uv"]), {"offset_v": -1.25e-3, "vpp_vpn_uv": 2.5})

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(SimulationError, "not a number"):
            self.read("ngspice_garbled.txt")

    def test_missing_value_fails(self):
        with self.assertRaisesRegex(SimulationError, "no value for offset_v"):
            self.read("ngspice_missing.txt")

    def test_simulator_error_fails(self):
        with self.assertRaisesRegex(SimulationError, "reported"):
            self.read("ngspice_error.txt")

    def test_not_a_finite_number_fails(self):
        with self.assertRaisesRegex(SimulationError, "not finite"):
            self.read("ngspice_nan.txt")

    def test_empty_output_fails(self):
        with self.assertRaisesRegex(SimulationError, "printed nothing"):
            self.read("ngspice_empty.txt")

    def test_value_printed_twice_fails(self):
        with self.assertRaisesRegex(SimulationError, "twice"):
            figures("offset_v = 1e-3\noffset_v = 2e-3\n", ["offset_v"])


# ------------------------------------------------------------------------
# whole trim on a stand-in simulator
# ------------------------------------------------------------------------

class Trim(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="biavel_trim_test_"))
        tools = self.folder / "bin"
        tools.mkdir()
        simulator = tools / "ngspice"
        simulator.write_text(f"#!/bin/sh\nexec {sys.executable} {HERE / 'fake_ngspice.py'} \"$@\"\n")
        simulator.chmod(simulator.stat().st_mode | stat.S_IEXEC)
        for name in ("header.spice", "cells.spice"):
            (self.folder / name).write_text("* stand-in\n")
        self.saved = dict(os.environ)
        os.environ["PATH"] = f"{tools}{os.pathsep}{os.environ['PATH']}"

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)

    def argv(self, temp):
        return ["--header", str(self.folder / "header.spice"), "--netlist", str(self.folder / "cells.spice"),
                "--folder", str(self.folder / "run"), "--temp", str(temp), "--vdd", "1.8", "--vref", "0.65"]

    def trim(self, temp=27.0, **fake):
        os.environ.update(fake)
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return biavel_trim.main(self.argv(temp))

    def paths(self, case, temp=27):
        """Arguments for a direct call of trim(), with the run folder made."""
        (self.folder / "run").mkdir()
        os.environ["FAKE_CHANNEL"] = str(CASES / case)
        return biavel_trim.arguments(self.argv(temp))

    def written_code(self):
        return (self.folder / "run" / "trim_code.txt").read_text()

    def test_positive_offset(self):
        self.assertEqual(self.trim(FAKE_CHANNEL=str(CASES / "channel_positive.json")), 0)
        self.assertEqual(self.written_code(), "trim_code = 18\n")

    def test_negative_offset_takes_the_code_past_the_crossing(self):
        self.assertEqual(self.trim(FAKE_CHANNEL=str(CASES / "channel_negative.json")), 0)
        self.assertEqual(self.written_code(), "trim_code = 46\n")

    def test_figures_are_input_referred(self):
        paths = self.paths("channel_positive.json")
        result = biavel_trim.trim(paths, 27.0, 1.8, 0.65)
        self.assertAlmostEqual(result["offset_uv"], -30.0, delta=0.01)
        self.assertAlmostEqual(result["pretrim_uv"], 1300.0, delta=0.01)

    def test_gain_is_taken_where_out_is_linear(self):
        # 2.3 mV at 53.6 dB rails out at mid-scale, so only the trimmed code gives a usable gain
        paths = self.paths("channel_saturated.json")
        result = biavel_trim.trim(paths, 27.0, 1.8, 0.65)
        self.assertEqual(result["trim_code"], 56)
        self.assertAlmostEqual(result["offset_uv"], -20.0, delta=0.01)
        self.assertAlmostEqual(result["gain_53p6"], 478.3)

    def test_judged_at_the_run_temperature(self):
        paths = self.paths("channel_drift.json", temp=70)
        cold, hot = biavel_trim.trim(paths, 0.0, 1.8, 0.65), biavel_trim.trim(paths, 70.0, 1.8, 0.65)
        self.assertEqual(cold["trim_code"], hot["trim_code"])
        self.assertAlmostEqual(hot["offset_uv"] - cold["offset_uv"], 70 * 4.0, delta=0.01)

    def test_vb_pinned_at_the_rail_gives_no_code(self):
        self.assertNotEqual(self.trim(FAKE_CHANNEL=str(CASES / "channel_vb_pinned.json")), 0)
        self.assertFalse((self.folder / "run" / "trim_code.txt").exists())

    def test_garbled_output_gives_no_code(self):
        status = self.trim(FAKE_REPLAY=str(CASES / "ngspice_garbled.txt"))
        self.assertNotEqual(status, 0)
        self.assertFalse((self.folder / "run" / "trim_code.txt").exists())

    def test_missing_output_gives_no_code(self):
        self.assertNotEqual(self.trim(FAKE_REPLAY=str(CASES / "ngspice_empty.txt")), 0)
        self.assertFalse((self.folder / "run" / "trim_code.txt").exists())

    def test_simulator_exit_code_gives_no_code(self):
        self.assertNotEqual(self.trim(FAKE_REPLAY=str(CASES / "ngspice_valid_setup.txt"), FAKE_EXIT="1"), 0)
        self.assertFalse((self.folder / "run" / "trim_code.txt").exists())


if __name__ == "__main__":
    unittest.main()
