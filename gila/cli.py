import argparse
import importlib
import sys

from gila.errors import GilaError

VERBS = {
    "fit": ("gila.fit", "fit the kit's devices at every corner and temperature"),
    "size": ("gila.size", "size the cells from the specification and the fits"),
    "render": ("gila.render", "render the cell netlists from the design points"),
    "layout": ("gila.layout", "draw the cells in Magic"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gila")
    verbs = parser.add_subparsers(dest="verb", required=True)
    for verb, (module, about) in VERBS.items():
        importlib.import_module(module).add_arguments(verbs.add_parser(verb, help=about))
    args = parser.parse_args(argv)
    try:
        return importlib.import_module(VERBS[args.verb][0]).run(args) or 0
    except GilaError as error:
        print(f"gila {args.verb}: {error}", file=sys.stderr)
        return 1
