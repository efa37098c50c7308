import math
import time
from pathlib import Path

from lenta_sizer import optimiser

SPACE = optimiser.Space((optimiser.Dimension("stage.a", -2.0, 2.0), optimiser.Dimension("stage.b", 0.01, 10.0, log=True)))
TRIALS = 12
WAIT = 60  # seconds for the other worker to start


def bowl(values):
    score = -0.5 * ((values["stage.a"] - 0.7) ** 2 + (math.log10(values["stage.b"]) - 0.3) ** 2)
    return score, {"met": score > -0.05}


def run(path, index):
    # Both workers wait for each other so that the budget is shared even when one process starts late
    folder = Path(path).parent
    (folder / f"ready.{index}").touch()
    deadline = time.monotonic() + WAIT
    while len(list(folder.glob("ready.*"))) < 2:
        if time.monotonic() > deadline:
            raise RuntimeError(f"worker {index}: the other worker did not start within {WAIT} s")
        time.sleep(0.05)

    def objective(values):
        time.sleep(0.05)
        score, attributes = bowl(values)
        return score, {**attributes, "worker": index}

    optimiser.search(optimiser.open_study(path, "shared"), SPACE, objective, TRIALS, seed=5)
