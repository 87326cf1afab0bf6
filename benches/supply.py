"""Supply bench: start-up, then codes changing at 1 MHz; adds the controller's estimate."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches.cosim import PERIOD_US, controller_image, corner_from_env, deck, run_transient, read_record, fail  # noqa: E402
from benches.logic_power import controller_current_ua  # noqa: E402
from benches.measure import window_mean  # noqa: E402

CODES_START = 184         # READY rises at cycle 181
CODE_CYCLES = 64
CYCLES = CODES_START + CODE_CYCLES
SEED = 7
RECORD = ["i(vdd)", "i(vsensep)", "i(vsensen)", "v(c_ready)"]


def main():
    corner = corner_from_env()
    folder = corner.folder
    vvp = controller_image()

    rng = np.random.default_rng(SEED)
    codes = [128] * CODES_START + [int(c) for c in rng.integers(0, 256, CODE_CYCLES)]
    wsel = [0] * CYCLES
    print(f"supply: {corner.name}, {corner.full_scale_ua:g} uA, {CODE_CYCLES} random codes", file=sys.stderr)
    run_transient(folder, lambda step, reltol: deck(corner, CYCLES, codes, wsel, RECORD, [], vvp, max_step_ns=step,
                                                    reltol=reltol),
                  "supply")

    time, values = read_record(folder / "record.txt", RECORD)
    ready = values["v(c_ready)"] > corner.vddd / 2
    start = (CODES_START + 2) * PERIOD_US * 1e-6
    if not ready[time >= start].all():
        fail("READY was not high through the code window")
    window = time >= start
    t = time[window]
    if t[-1] - t[0] < 0.9 * (CODE_CYCLES - 2) * PERIOD_US * 1e-6:
        fail("the code window is shorter than planned")

    def mean(wave):
        return window_mean(time, wave, start)

    # the DAC sinks its output current from the TIA side, so it is added to the supply's own
    analog = -mean(values["i(vdd)"]) * 1e6
    output = -(mean(values["i(vsensep)"]) + mean(values["i(vsensen)"])) * 1e6
    logic = controller_current_ua(corner.vddd)
    print(f"analog_ua = {analog:.3f}")
    print(f"output_ua = {output:.3f}")
    print(f"logic_estimate_ua = {logic:.3f}")
    print(f"current_ua = {analog + output + logic:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
