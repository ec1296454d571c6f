import numpy as np

# liberty index: input slews from 5 ps to 1.5 ns, loads from 0.5 fF to a cell's largest load
SLEW_MIN = 5e-12
SLEW_MAX = 1.5e-9
SLEW_COUNT = 14
LOAD_MIN = 0.5e-15
LOAD_COUNT = 13
OUTPUT_SLEW_MAX = 1.5e-9


def slews():
    return np.geomspace(SLEW_MIN, SLEW_MAX, SLEW_COUNT)


def loads(largest):
    if largest <= LOAD_MIN:
        raise ValueError(f"largest load {largest:g} F is not above the smallest {LOAD_MIN:g} F")
    return np.geomspace(LOAD_MIN, largest, LOAD_COUNT)
