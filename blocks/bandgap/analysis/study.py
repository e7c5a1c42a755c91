import core
import decks
from decks import TEMPS

AGREEMENT = 0.02
# a factor of 2 in the PTAT term moves dVref/dT by about 0.7 mV/K and a swapped sign by twice the slope
SLOPE_TOLERANCE = 15e-6


def nodeset(design, point):
    return {"vref": point["vref"], "x": point["vx"], "vb": point["vb"], "e1": point["ve"], "e2": point["ve"],
            "q3": point["vbe3"], "a": point["va"], "tap": point["va"]}


def end_slopes(values):
    """dV/dT over the first and the last degree of the sweep, in V/K."""
    return (values[1] - values[0]) / (TEMPS[1] - TEMPS[0]), (values[-1] - values[-2]) / (TEMPS[-1] - TEMPS[-2])


def compare(analysis, simulated):
    """Rows of (figure, analysis, study, error, tolerance, agrees); figures are at tt, 27 C and the ends."""
    index = TEMPS.index(27)
    rows = []
    for name in ("vref", "iptat", "ictat"):
        expected = analysis[name][index]
        found = simulated[name][index]
        if expected == 0:
            raise core.AnalysisError(f"the analysis gives {name} = 0")
        error = found / expected - 1
        rows.append((f"{name} at 27 C", expected, found, error, AGREEMENT, abs(error) <= AGREEMENT))
    for label, expected, found in zip(("dVref/dT at -40 C", "dVref/dT at 125 C"),
                                      end_slopes(analysis["vref"]), end_slopes(simulated["vref"])):
        error = found - expected
        rows.append((label, expected, found, error, SLOPE_TOLERANCE, abs(error) <= SLOPE_TOLERANCE))
    return rows


def run(design, corner, point, folder):
    text, probes = decks.core_deck(design, corner, nodeset(design, point))
    data = decks.run_sweep(text, probes, folder)
    # Vict and Vr1 carry the currents against the sense of their names
    data["ictat"] = [abs(value) for value in data["ictat"]]
    data["iptat"] = [abs(value) for value in data["iptat"]]
    return data
