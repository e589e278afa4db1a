from pathlib import Path

from gila import bench, design, fit, spec
from gila.equations import schmitt
from gila.errors import GilaError

MODELS = {"nfet_01v8": "sky130_fd_pr__nfet_01v8", "pfet_01v8": "sky130_fd_pr__pfet_01v8"}
FIT_WIDTH = 1.0  # um, the width at which VT, uCox and gamma are fitted
BENCH = Path("benches/hyst.sp")  # its ramp and load set the thresholds that the trigger is sized for


def size_schmitt(table, fits, mismatch, bench_path=BENCH):
    def device_at(kind, corner, temp, length):
        return fit.lookup(fits[corner], kind, FIT_WIDTH, length, temp)

    def sigma_of(kind, width, length):
        return fit.sigma_vt(mismatch, kind, width, length)

    conditions = bench.parameters(bench_path, ["ramp", "load"])
    widths, predictions = schmitt.size(table, device_at, sigma_of, (conditions["ramp"], conditions["load"]))
    length = table["schmitt"]["length_um"]
    return {
        "generated": "make size (python -m gila size); do not edit by hand",
        "cell": "gila_schmitt",
        "vdd": table["vdd"],
        "devices": {name: {"model": MODELS["nfet_01v8" if name[1] == "N" else "pfet_01v8"], "w": width, "l": length, "nf": 1}
                    for name, width in sorted(widths.items())},
        "predictions": {f"{corner} {temp:g}": {key: round(value, 1) for key, value in row.items()}
                        for (corner, temp), row in predictions.items()},
    }


def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default="specs/default.toml", help="GILA specification (TOML)")
    parser.add_argument("--fits", default="build/fit", help="folder of the device fits")
    parser.add_argument("--out", default="design", help="folder for the design points")


def run(args):
    table = spec.load(args.spec)
    fits = {corner: fit.load_corner(args.fits, corner) for corner in table["corners"]}
    mismatch = fit.load_mismatch(args.fits)
    point = size_schmitt(table, fits, mismatch)
    design.save(Path(args.out, "gila_schmitt.json"), point)
    print(f"sized gila_schmitt into {Path(args.out, 'gila_schmitt.json')}")
    for name, device in point["devices"].items():
        print(f"  {name}  W = {device['w']:g} um  L = {device['l']:g} um")
