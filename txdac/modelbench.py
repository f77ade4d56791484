# =============================================================================================
# modelbench.py: the model bench, block runs at the corner then the model in Icarus
# =============================================================================================
"""Usage: python3 -m txdac.modelbench   (a command bench at one corner)"""

import os
import sys
from pathlib import Path

from txdac import circuit, measure, model, modelparams, spice, linearity

GRADIENT = 0.005                 # 4 % over the array's eight site pitches


def main():
    corner = circuit.corner_from_environment()
    folder = Path(os.environ.get("SIGNOFF_DIR") or f"build/bench/model/{corner['name']}")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params, figures, rout = modelparams.extract(corner, folder / "blocks")
        model.write_parameters(params, folder / "model_params.txt")
        sfdr = model.sfdr(params, folder / "sfdr")
        sfdr409 = model.sfdr(params, folder / "bin409", length=1024, carrier=409)
        inl_map = model.inl_gradient(params, folder / "gradient", per_pitch=GRADIENT)
        inl_raster = model.inl_gradient(params, folder / "gradient_raster", per_pitch=GRADIENT, raster=True)
    except (modelparams.ParameterError, model.ModelError, measure.MeasureError,
            linearity.LinearityError, spice.SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    insertion = [cell[2] for cell in params["cells"]]
    print(f"cell_rout_kohm = {rout / 1e3:.1f}")
    print(f"delay_on_ps = {params['delay'][0] * 1e12:.2f}")
    print(f"delay_off_ps = {params['delay'][1] * 1e12:.2f}")
    print(f"transition_on_ps = {params['transition'][0] * 1e12:.2f}")
    print(f"transition_off_ps = {params['transition'][1] * 1e12:.2f}")
    print(f"output_tau_ps = {figures['tau'] * 1e12:.2f}")
    print(f"cout_pf = {params['cout'][0] * 1e12:.4f}")
    print(f"insertion_ps = {sum(insertion) / len(insertion) * 1e12:.2f}")
    print(f"insertion_spread_ps = {(max(insertion) - min(insertion)) * 1e12:.3f}")
    print(f"feedthrough_fall_on_fc = {params['feedthrough'][2] * 1e15:.4f}")
    print(f"feedthrough_fall_off_fc = {params['feedthrough'][3] * 1e15:.4f}")
    print(f"inl_gradient_raster_lsb = {inl_raster:.4f}")
    print(f"inl_gradient_lsb = {inl_map:.4f}")
    print(f"sfdr_bin409_dbc = {sfdr409:.3f}")
    print(f"sfdr_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    main()
