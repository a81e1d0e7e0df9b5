"""The resistance sweep: 15 log-spaced sensors, each from every current whose window holds its drop."""

import numpy as np

from model import law

SENSORS = tuple(float(r) for r in np.logspace(4, 7, 15))


def cases(die, sensors=SENSORS):
    """(sensor, current index) for every current whose window holds the sensor's drop."""
    found = []
    for resistance in sensors:
        for index, current in enumerate(die.currents):
            if law.WINDOW[0] <= current * resistance <= law.WINDOW[1]:
                found.append((resistance, index))
    return found


def p_wrong(die, sensors=SENSORS):
    """Worst probability of a wrong sub-range per sample, with the case that gives it."""
    results = [(die.p_wrong(resistance, index), resistance, index) for resistance, index in cases(die, sensors)]
    if not results:
        raise ValueError('no sensor lies in any window')
    return max(results)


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


def resistance_error(die, sensors=SENSORS):
    """Largest recovered-resistance error in percent, sign kept."""
    errors = [(reading / resistance - 1) * 100 for resistance, _, _, _, reading in readings(die, sensors)]
    return max(errors, key=abs)
