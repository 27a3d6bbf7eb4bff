import argparse
import sys

from nipla.chain import ChainError, build, write


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.chain",
                                     description="Write the Verilog, SPICE and SDC of a TMR pulsed-latch chain.")
    parser.add_argument("--bits", type=int, default=32, help="chain length L in TMR bits")
    parser.add_argument("--phases", type=int, default=4, help="phase count k")
    parser.add_argument("--group", type=int, default=3, help="plain stages N in a group")
    parser.add_argument("--period-ns", type=float, default=2.0, help="clock period T in ns")
    parser.add_argument("--name", default="tmr_chain32", help="module name")
    parser.add_argument("--out", default="build/chain", help="output folder")
    arguments = parser.parse_args(argv)
    try:
        design = build(arguments.bits, arguments.phases, arguments.group, arguments.period_ns, arguments.name)
        paths = write(design, arguments.out)
    except ChainError as error:
        print(f"nipla.chain: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
