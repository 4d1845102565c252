"""Model against the transistor chain at one corner."""

import json
import sys

from model import blocks, conversion
from scripts import run_decks, settled_read

CORE_DECK = blocks.DECKS / "core.sp"

# The 2 mV run slews for about 0.5 ms, so the fit starts at 0.6 ms. A spread of 0.02
# is 0.05 % of the gain, and a direct read must move by under 0.5 % over 100 us.
CORE_READ = {"fit_from": 0.6e-3, "window": (1.51e-3, 1.52e-3), "period": 10e-6, "spread": 0.02,
             "tau_range": (150e-6, 350e-6), "settled": 0.2, "settled_over": 100e-6}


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
        _, found = settled_read.read(CORE_DECK, ["gain"], folder, header, netlist, CORE_READ)
    except (run_decks.DeckError, settled_read.ReadError) as problem:
        raise blocks.BlockError(f"model_core: {problem}, no gain") from None
    return found["gain"]["value"]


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
