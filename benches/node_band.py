"""Each node's gain at 20 kHz, at both ends of the code."""

import sys

from benches import common, model_decks
from ladder import measure, spice

CODES = (0, 15)
AT_HZ = 20e3


def node_gain(state, code):
    """gm of the node's lone unit over the real part of the node's admittance at AT_HZ, with everything on
    the node that the filter puts there in normal mode."""
    deck, _, _ = model_decks.node_deck(state, code, sweep=f"lin 1 {AT_HZ:g} {AT_HZ:g}", noise=False)
    where = common.folder(f"node_band_{state}_{code}")
    spice.run(deck, where, "node")
    frequency, admittance = spice.read_complex_table(where / "admittance.txt")
    lone = [unit for unit in model_decks.units() if unit["node"] == state and unit["count"] == 1]
    if not lone:
        raise spice.SimulationError(f"no lone unit drives {state}")
    frequency_gm, current = spice.read_complex_table(where / f"gm_{lone[0]['port']}.txt")
    if len(frequency) != 1 or abs(frequency[0] - AT_HZ) > 1 or list(frequency_gm) != list(frequency):
        raise spice.SimulationError(f"the deck of {state} ran at {frequency.tolist()} Hz, not {AT_HZ:g} Hz")
    return measure.node_gain_db(current[0], admittance[0])


def main():
    try:
        found = {(state, code): node_gain(state, code) for state in model_decks.STATES.values() for code in CODES}
    except (spice.SimulationError, ValueError) as error:
        print(f"node_band: {error}", file=sys.stderr)
        return 1
    for (state, code), gain in found.items():
        common.say(f"node_gain_{state.lower()}_code{code}_db", gain)
    return 0


if __name__ == "__main__":
    sys.exit(main())
