"""Model against the transistor chain at one corner."""

import json
import sys

from model import blocks, conversion
from scripts import run_decks

CORE_DECK = blocks.DECKS / "core.sp"


def model_gain(params):
    """Conversion gain of the model on the high range, from the block parameters."""
    return conversion.conversion_gain(
        params["preamp_gain"],
        params["nrz_factor"],
        params["filter_gain_high"],
        params["buffer_gain_high"],
        params["compression"],
    )


def transistor_gain(folder, header, netlist):
    """Settled conversion gain of lockin_core, or an error when the run is void or unsettled."""
    try:
        found = blocks.figures(run_decks.run(CORE_DECK, folder, header, netlist, minutes=30))
    except run_decks.DeckError as problem:
        raise blocks.BlockError(str(problem)) from None
    if "gain_transistor" not in found:
        drift = found.get("drift_pct", float("nan"))
        raise blocks.BlockError(f"model_core: output moved {drift:.3g} % over the last 100 us, no gain")
    return found["gain_transistor"]


def error_pct(model, transistor):
    """Model error against the transistors, in percent of the transistors' gain."""
    if transistor == 0.0:
        raise ValueError("the transistor gain is zero")
    return 100.0 * (model - transistor) / transistor


def main(argv):
    try:
        folder, header, netlist = blocks.environment()
        print(f"model: block runs at {blocks.corner()['corner']}", flush=True)
        # The noise decks serve the long records only, so they stay out of this bench.
        params = blocks.run(folder, header, netlist, noise=False)
        (folder / "blocks.json").write_text(json.dumps(params, indent=1))
        blocks.report(params)

        gain = model_gain(params)
        print(f"gain_model = {gain:.6g}", flush=True)

        print("model: lockin_core run", flush=True)
        transistor = transistor_gain(folder, header, netlist)
    except blocks.BlockError as problem:
        print(f"model: error: {problem}", file=sys.stderr)
        return 1
    print(f"gain_transistor = {transistor:.6g}")
    print(f"gain_error_pct = {error_pct(gain, transistor):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
