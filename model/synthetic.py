import numpy as np

from model.blocks import CODES, PERIOD_PS, STEPS, Blocks

IDEAL_CODES = np.arange(CODES) * PERIOD_PS / CODES


def rectangle(height_mv=100.0, *, start_ps=0.0, first_step=64, units=8, data_shift_ps=0.0,
              ctle_noise_mv_rms=0.0, sampling_instant_ps=0.0, **change):
    """Single-cursor Blocks: h = height_mv over one UI from first_step, zero elsewhere, ideal PI curves.

    With the monotone refinement, h crosses height_mv / 2 half a pulse step before first_step and
    half a step before first_step + 32, so the noiseless eye spans exactly one UI.
    """
    pulse = np.full(units * STEPS, -250.0)
    pulse[first_step:first_step + STEPS] += 2 * height_mv
    values = dict(corner="tt", pulse_start_ps=start_ps, pulse_mv=pulse,
                  data_rise_ps=(IDEAL_CODES + data_shift_ps) % PERIOD_PS,
                  data_fall_ps=(IDEAL_CODES + data_shift_ps + PERIOD_PS / 2) % PERIOD_PS,
                  edge_rise_ps=(IDEAL_CODES + data_shift_ps) % PERIOD_PS,
                  edge_fall_ps=(IDEAL_CODES + data_shift_ps + PERIOD_PS / 2) % PERIOD_PS,
                  sampling_instant_ps=sampling_instant_ps, ctle_noise_mv_rms=ctle_noise_mv_rms,
                  source="synthetic rectangle")
    values.update(change)
    return Blocks(**values)
