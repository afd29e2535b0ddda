"""Synthetic testbench waveforms shared by the measurement tests."""
import numpy as np

VDDD = 1.2
PERIOD = 500e-9


def square(time, start, width):
    phase = np.mod(time - start, PERIOD)
    return np.where(phase < width, VDDD, 0.0)


def stage_columns(time, vcm, common, differential, vid, phi1, phi2):
    """Outputs, reference, inputs and clocks as the stage decks write them."""
    return {
        "time": time,
        "v(outp)": vcm + common + differential / 2,
        "v(outn)": vcm + common - differential / 2,
        "v(vcm)": vcm,
        "v(inp)": vcm + vid / 2,
        "v(inn)": vcm - vid / 2,
        "v(phi1)": phi1,
        "v(phi2)": phi2,
    }
