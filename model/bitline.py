# ============================================================================
# bitline.py
# Bit-line development up to sense enable
# ============================================================================

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator


class ReadCurrent:
    """Cell read current I(V_line, V_word) from the block's DC sweep."""

    def __init__(self, lines, words, grid):
        self.lines, self.words = np.asarray(lines), np.asarray(words)
        self.table = RegularGridInterpolator((self.words, self.lines), np.asarray(grid),
                                             bounds_error=False, fill_value=None)

    def __call__(self, line, word):
        line = np.clip(line, self.lines[0], self.lines[-1])
        word = np.clip(word, self.words[0], self.words[-1])
        return float(self.table([[word, line]])[0])


def develop(current, capacitance, time, word, start_level, begin, sense_time):
    """Line voltage at sense_time for a line that is at start_level at begin,
    with the word line low, and is discharged by the cell as the word line
    follows (time, word):

        C dV/dt = -I(V, V_wl(t))

    The pair's other line holds its level, so the split is start_level - V."""
    time, word = np.asarray(time), np.asarray(word)
    if not time[0] <= begin < sense_time <= time[-1]:
        raise ValueError("sense enable lies outside the word-line waveform")

    def slope(moment, level):
        return [-current(level[0], np.interp(moment, time, word)) / capacitance]

    solution = solve_ivp(slope, (begin, sense_time), [start_level], method="LSODA",
                         max_step=5e-12, rtol=1e-6, atol=1e-7)
    if not solution.success:
        raise ValueError(solution.message)
    return float(solution.y[0, -1])


def curve(current, capacitance, time, word, start_level, begin, sense_time, points=60):
    """Line voltage from begin to sense_time, for plots."""
    moments = np.linspace(begin, sense_time, points)
    levels = [start_level] + [develop(current, capacitance, time, word, start_level, begin, moment)
                              for moment in moments[1:]]
    return moments, np.array(levels)


def split(current, capacitance, time, word, start_level, begin, sense_time):
    return start_level - develop(current, capacitance, time, word, start_level, begin, sense_time)


def split_error_pct(model_split, transistor_split):
    """Distance of the model from the transistors, in percent of the latter."""
    if transistor_split <= 0:
        raise ValueError("the transistor split is not positive")
    return 100.0 * abs(model_split - transistor_split) / transistor_split
