#!/usr/bin/env python3
# Phase margin of the codebias_na output-node loop

import sys

import vgn_margin


# Each mainloop_codeN.txt holds T = -v(NODE)/v(INP), read as the VGN loop's files are.
def main(argv):
    return vgn_margin.main(argv, "mainloop", "mainloop_na")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
