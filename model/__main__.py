import json
import sys

import numpy as np

from appdrop.shared_spice import SpiceError
from appdrop.slice_trim import SearchError
from model.blocks import BlockError, Corner
from model.converter import TERMS, dynamic_figures, metastable_band, static_figures
from model.parameters import CYCLES, RECORD, SAMPLE_RATE, child_cpu_seconds, simulate

STATIC_DIES = 1000
DYNAMIC_CONVERTERS = 100
STATIC_SEED = 1
DYNAMIC_SEED = 2


def figures(parameters):
    static = static_figures(parameters, STATIC_DIES, STATIC_SEED)
    sndr, unresolved = dynamic_figures(parameters, DYNAMIC_CONVERTERS, DYNAMIC_SEED, RECORD, CYCLES, SAMPLE_RATE)
    dnl, inl = np.abs(static["dnl"]), np.abs(static["inl"])
    return {
        "metastable_band_uv": metastable_band(parameters) * 1e6,
        "unresolved_decisions": unresolved,
        "frozen_code_min": static["codes"].min(),
        "frozen_code_max": static["codes"].max(),
        "dnl_median_lsb": np.median(dnl.max(axis=1)),
        "inl_median_lsb": np.median(inl.max(axis=1)),
        "sndr_median_db": np.median(sndr),
        "dnl_lsb": dnl.max(),
        "inl_lsb": inl.max(),
        "sndr_db": sndr.min(),
    }


def sndr_without(parameters):
    """Worst SNDR over the same seeded converters with each term of the model left out in turn."""
    figures = {}
    for term in TERMS:
        sndr, _ = dynamic_figures(parameters, DYNAMIC_CONVERTERS, DYNAMIC_SEED, RECORD, CYCLES, SAMPLE_RATE,
                                  without=(term,))
        figures[f"sndr_without_{term}_db"] = sndr.min()
    return figures


def main():
    try:
        corner = Corner.from_environment()
        parameters = simulate(corner)
    except (BlockError, SpiceError, SearchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.printed().items():
        print(f"{name} = {value:.4f}")
    (corner.folder / "parameters.json").write_text(json.dumps(
        {name: getattr(value, "tolist", lambda: value)() for name, value in vars(parameters).items()}))
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.4f}")
    for name, value in sndr_without(parameters).items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_minutes = {child_cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
