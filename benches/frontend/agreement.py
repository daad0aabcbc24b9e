import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from agarin import cpu, eye, prbs, pulse, spice, transmitter, waveform
from agarin.measure import corner_from_environment, check_corner

UI = pulse.UI
T0 = pulse.T0
PERIODS = 2
SKIP_UIS = 64


def prbs_deck(corner, sent):
    stop = T0 + len(sent) * UI
    lines = [f"agarin front end, PRBS7 through the channel, corner {corner.name}"]
    lines += pulse.front_end_lines(corner)
    lines += transmitter.source_lines(sent, common_mode=pulse.TX_COMMON_MODE)
    return lines + pulse.transient(stop, "prbs.txt", pulse.OUTPUTS + pulse.TAILS), stop


def run_prbs(corner, sent):
    folder = Path(corner.folder) / "prbs"
    folder.mkdir(parents=True, exist_ok=True)
    deck, stop = prbs_deck(corner, sent)
    spice.run("\n".join(deck), folder, "prbs")
    return waveform.read_wrdata(folder / "prbs.txt", stop, vectors=len(pulse.OUTPUTS + pulse.TAILS))


def transistor_eye(time, differential, sent, model, skip=SKIP_UIS):
    """Eye of the transistor waveform, folded on its own mean crossing nearest the model's."""
    settled = time > model.origin + skip * UI
    crossing = eye.crossing_time(time[settled], differential[settled], UI, model.origin)
    origin = crossing - UI if crossing - model.origin > UI / 2 else crossing
    folded = len(eye.fold(time, differential, UI, origin, skip))
    return eye.measure(time, differential, UI, origin, skip=skip, bits=sent), folded


def tail_minimum(time, tails, start):
    """Lowest source voltage of either CTLE tail after start (V)."""
    late = time > start
    if not late.any():
        raise eye.EyeError("no tail samples after the start")
    return float(np.min(tails[late]))


def main():
    corner = corner_from_environment()
    check_corner(corner)
    Path(corner.folder).mkdir(parents=True, exist_ok=True)
    pattern = prbs.prbs7()
    sent = np.tile(pattern, PERIODS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        stepped = pool.submit(pulse.measure_step, corner)
        prbs_run = pool.submit(run_prbs, corner, sent)
        step, (time, values) = stepped.result(), prbs_run.result()

    model = eye.superposition_eye(step.pulse, pattern, UI, T0)
    differential = values[:, 0] - values[:, 1]
    measured, folded = transistor_eye(time, differential, sent, model)
    height_error, width_error = eye.agreement(model, measured)
    tail = tail_minimum(time, values[:, 2:], T0 + 4 * UI)

    figures = {
        "bits": folded,
        "eye_height_mv": measured.height_mv,
        "eye_width_ui": measured.width_ui,
        "model_eye_height_mv": model.height_mv,
        "model_eye_width_ui": model.width_ui,
        "height_error_pct": height_error,
        "width_error_pct": width_error,
        "tail_vds_min_mv": tail * 1e3,
        "tail_vdsat_mv": step.tail_vdsat_mv,
        "tail_headroom_mv": tail * 1e3 - step.tail_vdsat_mv,
        "step_tail_vds_min_mv": step.tail_vds_min_mv,
        "step_swing_mv": step.swing_mv,
        "output_cm_v": step.output_cm_v,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    cpu.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
