import argparse
import importlib
import sys

from gila.errors import GilaError

VERBS = {
    "fit": ("gila.fit", "fit the kit's devices at every corner and temperature"),
    "size": ("gila.size", "size the cells from the specification and the fits"),
    "render": ("gila.render", "render the cell netlists from the design points"),
    "layout": ("gila.layout", "draw the cells in Magic"),
    "stamp": ("gila.results", "record the commit beside signoff's last report"),
    "tables": ("gila.tables", "write the result tables of the documents from signoff's last run"),
    "predict": ("gila.predict", "compare GILA's predictions with ngspice"),
    "crosscheck": ("gila.crosscheck", "check each threshold bench against an independent sweep"),
    "mc500": ("gila.mc500", "bench statistics over 500 mismatch samples"),
    "benchmark": ("gila.benchmark", "time make size of the default against the ngspice check of its front end"),
    "oplog": ("gila.oplog", "look for fallback operating points in the runs of faults that cut a net"),
    "ringcheck": ("gila.ringcheck", "check the guard ring around every thick-oxide device of a GDS"),
    "picture": ("gila.picture", "draw a built layout into a PNG for the documents"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m gila")
    parser.add_argument("verb", choices=VERBS, help=", ".join(f"{verb}: {about}" for verb, (_, about) in VERBS.items()))
    if not argv or argv[0] not in VERBS:
        parser.parse_args(argv[:1])

    # Only the chosen verb's module is imported
    module = importlib.import_module(VERBS[argv[0]][0])
    verb = argparse.ArgumentParser(prog=f"python -m gila {argv[0]}", description=VERBS[argv[0]][1])
    module.add_arguments(verb)
    args = verb.parse_args(argv[1:])
    args.verb = argv[0]
    try:
        return module.run(args) or 0
    except GilaError as error:
        print(f"gila {args.verb}: {error}", file=sys.stderr)
        return 1
