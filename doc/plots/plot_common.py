import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)

SIZE_INCHES = (8.0, 5.0)
DPI = 100
MAX_BYTES = 100_000


class PlotError(Exception):
    pass


def arguments(description, run_help):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help=run_help)
    parser.add_argument("--out", default=HERE, help="folder of the PNG and its caption line")
    return parser.parse_args()


def shown_path(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def run_name(folder):
    """'ff_hot, sample 3' from a run folder named ff_hot_sample_3."""
    match = re.fullmatch(r"(.+)_sample_(\d+)", os.path.basename(os.path.abspath(folder)))
    return f"{match.group(1)}, sample {match.group(2)}" if match else os.path.basename(folder)


def pyplot():
    # matplotlib is loaded here and not at import, so the run readers work without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def new_figure(height=SIZE_INCHES[1], rows=1, columns=1, sharex=False):
    return pyplot().subplots(rows, columns, figsize=(SIZE_INCHES[0], height), sharex=sharex)


def save(figure, out, name, script, runs, note=""):
    """Write NAME.png and NAME.txt, the caption line that names the run; fail if the PNG grows too big."""
    png = os.path.join(out, f"{name}.png")
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    pyplot().close(figure)
    size = os.path.getsize(png)
    if size > MAX_BYTES:
        raise PlotError(f"{png} is {size} bytes, over {MAX_BYTES}")
    folders = " and ".join(shown_path(run) for run in runs)
    with open(os.path.join(out, f"{name}.txt"), "w") as handle:
        handle.write(f"{note}Run {folders}, plotted by doc/plots/{script}.\n")
    print(f"{png}: {size} bytes from {folders}")


def main(body):
    try:
        body()
    except (PlotError, OSError, ValueError) as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)


# MODEL BENCH RUNS
def model_runs(folder):
    """The model bench's run folders: folder itself if it holds a run, else its sub-folders that do."""
    if os.path.isfile(os.path.join(folder, "command.log")):
        return [folder]
    if not os.path.isdir(folder):
        raise PlotError(f"no run folder {folder}")
    runs = [os.path.join(folder, name) for name in sorted(os.listdir(folder))
            if os.path.isfile(os.path.join(folder, name, "command.log"))]
    if not runs:
        raise PlotError(f"no model bench run under {folder}")
    return runs


def printed_figure(run, name):
    """A figure that the bench printed as 'name = value' in its command.log."""
    with open(os.path.join(run, "command.log")) as handle:
        values = re.findall(rf"^{re.escape(name)} = (\S+)$", handle.read(), re.MULTILINE)
    if len(values) != 1:
        raise PlotError(f"{run}/command.log prints {name} {len(values)} times")
    return float(values[0])


def worst_model_run(folder, figure="sndr_db"):
    """The run with the lowest printed figure."""
    return min(model_runs(folder), key=lambda run: printed_figure(run, figure))


def worst_record(run, figure="sndr_db"):
    """Name of the record that set the run's figure, as 'sndr_db_rc_1p2'."""
    with open(os.path.join(run, "command.log")) as handle:
        names = re.findall(rf"^{re.escape(figure)} worst at (\S+)$", handle.read(), re.MULTILINE)
    if len(names) != 1:
        raise PlotError(f"{run}/command.log names no single worst record of {figure}")
    return names[0]


def run_seed(run):
    """The mismatch seed of the run, which the model also takes for its noise."""
    with open(os.path.join(run, "header.spice")) as handle:
        seeds = re.findall(r"^\.option seed=(\d+)", handle.read(), re.MULTILINE)
    if len(seeds) != 1:
        raise PlotError(f"{run}/header.spice sets no single seed")
    return int(seeds[0])
