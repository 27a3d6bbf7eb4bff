import argparse
import importlib

CELLS = ("pl_lat_1", "pl_pgen_1", "maj3_1", "tplat_1", "pl_lat_2", "maj3_2", "pl_phgen4_1")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nipla.layout")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"no generator for {name}")
        module = importlib.import_module(f"nipla.layout.{name}")
        print(module.draw().write(arguments.out))


if __name__ == "__main__":
    main()
