#!/usr/bin/env python3
# ------------------------------------------------------------------------
# fake_ngspice.py   stand-in simulator for the trim tests
# ------------------------------------------------------------------------
"""Answers a trim deck from a synthetic channel, or replays a case file.

The channel has an input offset, a trim step, a gain for each word, an
output swing and the end of its vb search, read from the JSON file named
by FAKE_CHANNEL. FAKE_REPLAY names a text file printed in place of any
answer, and FAKE_EXIT sets the exit code.
"""

import json
import os
import re
import sys

deck = open(sys.argv[-1]).read()

if os.environ.get("FAKE_REPLAY"):
    sys.stdout.write(open(os.environ["FAKE_REPLAY"]).read())
    sys.exit(int(os.environ.get("FAKE_EXIT", "0")))

channel = json.load(open(os.environ["FAKE_CHANNEL"]))


def level(pin):
    """The pin's level at the operating point, set by the last alter before it."""
    before = deck[:re.search(r"(?m)^op$", deck).start()]
    return float(re.findall(rf"(?m)^alter v{pin} dc = (\S+)$", before)[-1]) > 0.9


code = sum(level(f"trim{bit}") << bit for bit in range(6))
temp = float(re.search(r"(?m)^\.temp\s+(\S+)", deck).group(1))
words = {"00": "35p5", "11": "53p6"}
word = words[f"{int(level('gain1'))}{int(level('gain0'))}"]
gain = channel["gain"][word]


def offset(code, word):
    steps = channel.get("steps") or [channel["lsb_v"]] * 63
    correction = sum(steps[:code]) - sum(steps[:32])
    drift = channel.get("drift_v_per_c", 0.0) * (temp - 27.0)
    return channel["gain"][word] * (channel["offset_v"] + drift + correction)


print(f"vpp_vpn_uv = {channel.get('vpp_vpn_uv', 1.5)}")
print(f"offset_v = {offset(code, word):.9e}")
if "vb_found" in deck:
    print(f"vb_found = {channel.get('vb_found', 0.4)}")
if "gain_low" in deck:
    print(f"gain_low = {channel['gain']['35p5']}")
if "gain_high" in deck:
    # a railed output leaves almost no small-signal gain
    linear = abs(offset(code, "53p6")) < channel.get("swing_v", 1e9)
    print(f"gain_high = {channel['gain']['53p6'] if linear else 0.23}")
