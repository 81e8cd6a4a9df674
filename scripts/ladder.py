#!/usr/bin/env python3
# Threshold ladder netlist writer

import pathlib

SEGMENTS = 62
SEGMENT_LENGTH = "1.0u"
WIDTH = "0.5u"

HEADER = f"""* Threshold ladder
* Written by scripts/ladder.py, which types out the regular segment string; edit the script.

.subckt ladder vh vl vss

* R_w, {SEGMENTS} short segments so that the heads hold the spread and tempco down
* ({SEGMENT_LENGTH.replace('u', ' um')} segments at {WIDTH.replace('u', ' um')} width give about 648 Ohm, 22% of it in the heads, and
* the count sets the 0.41 V window and centres fcenter_a between ss_hot and ff_cold)
"""

FOOTER = """
* R_bot, 25 kOhm for V_L = 0.25 V at 10 uA
xrb vl vss vss rppd w=0.5u l=48.9u b=0

* Tap bypass, about 2 pF each
xch vh vss cap_cmim w=36.4u l=36.4u
xcl vl vss cap_cmim w=36.4u l=36.4u

* Estimated wire loads
cw1 vh vss 10f
cw2 vl vss 10f
.ends ladder
"""


def segment_lines():
    nodes = ["vh"] + [f"w{index}" for index in range(1, SEGMENTS)] + ["vl"]
    for index in range(SEGMENTS):
        yield f"xw{index + 1} {nodes[index]} {nodes[index + 1]} vss rppd w={WIDTH} l={SEGMENT_LENGTH} b=0"


def main():
    path = pathlib.Path(__file__).resolve().parent.parent / "cells" / "ladder.sp"
    path.write_text(HEADER + "\n".join(segment_lines()) + "\n" + FOOTER)
    print(f"ladder: wrote {path}")


if __name__ == "__main__":
    main()
