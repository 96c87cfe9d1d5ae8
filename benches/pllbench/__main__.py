import importlib
import sys

BENCHES = ("vco", "bias", "pump", "lockwin", "pfd", "loop", "model", "drift", "filter")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: pll_bench.py {%s}" % "|".join(BENCHES), file=sys.stderr)
        return 2
    bench = importlib.import_module("pllbench." + argv[0])
    return bench.run()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
