import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.channel import Channel  # noqa: E402
from model.parameters import ModelError, load  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LEAKAGE = 1.0
DETECTOR_PF = 2.0


def channels(run, corners=CORNERS):
    """The model of each corner from the parameter files of one model bench run."""
    run = Path(run)
    models = {}
    for corner in corners:
        path = run / "spec" / "model" / corner / "model_parameters.json"
        models[corner] = Channel(load(path))
    return models


def arguments(usage):
    if len(sys.argv) != 3:
        raise ModelError(f"usage: {usage} RUN PNG")
    return Path(sys.argv[1]), Path(sys.argv[2])


def run(main):
    try:
        main()
    except ModelError as error:
        print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr)
        sys.exit(1)


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    return pyplot, figure, axes
