# =============================================================================================
# modelbench.py: the model bench, block runs at the corner then the model in Icarus
# =============================================================================================
"""Usage: python3 -m txdac.modelbench [cells]   (a command bench at one corner)

With cells, only the trim search and the cells' currents run, and the unary cells' smallest
output resistance in the model's parameters is printed."""

import os
import sys
from pathlib import Path

from txdac import circuit, measure, model, modelparams, spice, trim

GRADIENT = 0.005                 # 4 % over the array's eight site pitches
LEVEL_NAMES = ["low", "middle", "high"]


def cells_only(corner, folder):
    """The trimmed part's cell currents and output conductances, as the model takes them."""
    try:
        code, _ = trim.find_code_static(corner, folder / "trim")
        print(f"trim_code = {code}", flush=True)
        current, conductance = modelparams.cells(*modelparams.cell_currents(corner, folder / "blocks" / "cells", code))
        rout = modelparams.output_resistance(conductance)
    except (modelparams.ParameterError, trim.TrimError, spice.SimulationError) as error:
        print(f"model cell bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"full_scale_ma = {sum(current) * 1e3:.4f}")
    print(f"cell_rout_kohm = {rout / 1e3:.1f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["cells"]):
        sys.exit(__doc__)
    corner = circuit.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/bench/model/{corner['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    if arguments == ["cells"]:
        cells_only(corner, folder)
        return
    try:
        code, _ = trim.find_code_static(corner, folder / "trim")
        print(f"trim_code = {code}", flush=True)
        params, figures = modelparams.extract(corner, folder / "blocks", code)
        model.write_parameters(params, folder / "model_params.txt")
        sfdr = model.sfdr(params, folder / "sfdr")
        sfdr409 = model.sfdr(params, folder / "bin409", length=1024, carrier=409)
        inl_map = model.inl_gradient(params, folder / "gradient", per_pitch=GRADIENT)
        inl_raster = model.inl_gradient(params, folder / "gradient_raster", per_pitch=GRADIENT, raster=True)
        glitch = model.glitch_energies(params, folder / "glitch")
    except (modelparams.ParameterError, model.ModelError, measure.MeasureError, trim.TrimError,
            spice.SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    insertion = figures["insertion"]
    print(f"output_tau_ps = {figures['tau'] * 1e12:.2f}")
    print(f"cout_pf = {params['cout'][0] * 1e12:.4f}")
    print(f"insertion_ps = {sum(insertion) / len(insertion) * 1e12:.2f}")
    print(f"insertion_spread_ps = {(max(insertion) - min(insertion)) * 1e12:.3f}")
    # where a unary cell's current moves, at each measured drop of its side
    for turn in model.TURNS:
        for level, (drop, table) in zip(LEVEL_NAMES, params["switching"][("unary", turn)]):
            print(f"unary_{turn}_{level}_drop_mv = {drop * 1e3:.1f}")
            print(f"unary_{turn}_{level}_centroid_ps = {model.centroid(table) * 1e12:.2f}")
    print(f"bias_tau_ns = {params['bias']['tau'] * 1e9:.2f}")
    for level, (drop, kick) in zip(LEVEL_NAMES, params["bias"]["kicks"]):
        print(f"bias_{level}_drop_mv = {drop * 1e3:.1f}")
        print(f"bias_{level}_kick_ppm_per_ma = {kick * 1e3:.1f}")
    for low, energy in glitch.items():
        print(f"energy_{low}_{low + 1}_pvs = {energy * 1e12:.4f}")
    print(f"glitch_carries_pvs = {max(glitch.values()) * 1e12:.4f}")
    print(f"inl_gradient_raster_lsb = {inl_raster:.4f}")
    print(f"inl_gradient_lsb = {inl_map:.4f}")
    print(f"sfdr_bin409_dbc = {sfdr409:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    main()
