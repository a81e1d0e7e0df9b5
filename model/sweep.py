"""The resistance sweep: 15 log-spaced sensors, each from every current whose window
holds its drop, and the edges of every window."""

from dataclasses import replace

import numpy as np

from model import law

SENSORS = tuple(float(r) for r in np.logspace(4, 7, 15))
SENSOR_RANGE = (1e4, 1e7)

# just outside a window, 2.5% beyond its edge
OUTSIDE = 0.025
EDGES = (law.WINDOW[0] * (1 - OUTSIDE), law.WINDOW[0], law.KEEP[0], law.KEEP[1], law.WINDOW[1],
         law.WINDOW[1] * (1 + OUTSIDE))

LIMIT = 1e-4


def cases(die, sensors=SENSORS):
    """(sensor, current index) for every current whose window holds the sensor's drop."""
    found = []
    for resistance in sensors:
        for index, current in enumerate(die.currents):
            if law.WINDOW[0] <= current * resistance <= law.WINDOW[1]:
                found.append((resistance, index))
    return found


def edge_cases():
    """(drop, current index) at each current's window and keep-band edges and just
    outside its window, where the nominal current puts a sensor of the range there."""
    return [(drop, index) for index, current in enumerate(law.CURRENTS) for drop in EDGES
            if SENSOR_RANGE[0] <= drop / current <= SENSOR_RANGE[1]]


def p_wrong(die, sensors=SENSORS):
    """Worst probability of a wrong sub-range per sample over the sensors, with the
    sensor and current index that give it, or None for both if every case gives 0."""
    results = [(die.p_wrong(resistance, index), resistance, index) for resistance, index in cases(die, sensors)]
    if not results:
        raise ValueError('no sensor lies in any window')
    worst = max(results, key=lambda result: result[0])
    return worst if worst[0] > 0 else (0.0, None, None)


def p_wrong_edges(die):
    """Worst probability of a wrong sub-range per sample over the edge drops, with the
    drop and current index that give it, or None for both if every case gives 0."""
    results = [(die.p_wrong_drop(drop, index), drop, index) for drop, index in edge_cases()]
    worst = max(results, key=lambda result: result[0])
    return worst if worst[0] > 0 else (0.0, None, None)


def worst(die, sensors=SENSORS):
    return max(p_wrong(die, sensors)[0], p_wrong_edges(die)[0])


def noise_margin(die, sensors=SENSORS, top=64.0, halvings=8):
    """Factor by which the die's noise may grow before the worse of p_wrong and
    p_wrong_edges reaches LIMIT, found to within 2**(1/2**halvings) and rounded down;
    top when not reached by then, 0 when reached with no noise to speak of."""
    rough = replace(die, floor=1e-10)

    def reaches(factor):
        return worst(rough.scaled(factor), sensors) >= LIMIT

    low, high = 1.0, 1.0
    if reaches(1.0):
        while reaches(low):
            if low < 1 / top:
                return 0.0
            high, low = low, low / 2
    else:
        while not reaches(high):
            if high >= top:
                return top
            low, high = high, high * 2
    for _ in range(halvings):
        middle = (low * high) ** 0.5
        if reaches(middle):
            high = middle
        else:
            low = middle
    return low


def readings(die, sensors=SENSORS):
    """Each sensor as the microcontroller reads it, from the current that keeps it and
    the gain of the most likely count: (sensor, index, gain, vout, recovered)."""
    rows = []
    for resistance in sensors:
        held = [(resistance, index) for r, index in cases(die, [resistance])]
        keep = [index for _, index in held
                if law.KEEP[0] <= die.currents[index] * resistance <= law.KEEP[1]]
        for index in keep or [index for _, index in held]:
            drop = die.currents[index] * resistance
            count = round(float(die.law.count(drop)))
            limits = {name: law.threshold(round(4 * die.count5), round(4 * die.count40), fraction)
                      for name, fraction in law.FRACTIONS.items()}
            _, gain = law.decide(count, limits, index)
            vout = law.GAINS[gain] * drop
            rows.append((resistance, index, gain, vout, law.recovered(resistance, die.currents[index], index, gain)))
    return rows


def resistance_error(die, sensors=SENSORS, amplifier=law.AMP_ERROR):
    """Largest recovered-resistance error in percent, sign kept, with the amplifier's
    gain error taken at either end of its budget."""
    errors = []
    for resistance, index, gain, vout, _ in readings(die, sensors):
        for factor in (1 - amplifier, 1 + amplifier):
            reading = law.adc_reading(vout * factor) / (law.GAINS[gain] * law.CURRENTS[index])
            errors.append((reading / resistance - 1) * 100)
    return max(errors, key=abs)
