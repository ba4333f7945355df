import dataclasses
import sys
from pathlib import Path

import numpy as np

from polfrac import cosim
from polfrac import model_bench as bench
from polfrac.model import Blocks

# the redesigned detector's target: linear through zero, the hold's onset at 30 ps, a 60 ps reset beyond it
ONSET_S = 30e-12
RESET_S = 60e-12
# the jitter estimate at tt (model bench), as the spread of the in-lock errors
SPREAD_S = 0.46e-12


def linear_detector(blocks):
    """The blocks with the charge curve of a detector that is linear through zero, at the measured pump currents."""
    phase = np.asarray(blocks.charge_phase_s, float)
    icp = (blocks.icp_up_a + blocks.icp_dn_a) / 2
    charge = icp * (phase + np.sign(phase) * RESET_S * (np.abs(phase) > ONSET_S))
    return dataclasses.replace(blocks, charge_c=charge)


def main(arguments):
    """The model bench's sweep, lock and loop figures from a model bench run's blocks, with a linear detector.

    A model study, not a sign-off figure: the charge curve is the target's, not a measured one. A second
    blocks file, if given, supplies the DTC curve (a fault run's, for one).
    """
    if not 1 <= len(arguments) <= 2:
        print("usage: python3 -m polfrac.model_study BLOCKS.json [DTC_BLOCKS.json]")
        return 2
    blocks = linear_detector(Blocks.load(arguments[0]))
    if len(arguments) == 2:
        other = Blocks.load(arguments[1])
        blocks = dataclasses.replace(blocks, dtc_code=other.dtc_code, dtc_delay_s=other.dtc_delay_s)
    folder = (Path("build") / "model_study" / f"{blocks.corner}_{Path(arguments[-1]).parent.name}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model study at {blocks.corner}: blocks from {arguments[0]}, DTC from {arguments[-1]}, "
          "detector linear through zero with its onset at 30 ps")
    problems = []
    levels = cosim.hold_levels(blocks)
    reference = cosim.reset_reference()
    deviations, _ = bench.logic_runs(blocks, reference, folder, problems, ((29, bench.MIDDLE_N - 29),))
    # the target curve has no measured waveform, so the study gives no reference spur
    bench.loop_figures(blocks, {}, levels, reference, deviations, SPREAD_S, problems, spurs=False)
    for problem in problems:
        print(f"error: {problem}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
