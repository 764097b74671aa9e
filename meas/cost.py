# ------------------------------------------------------------------------------
# cost.py  CPU seconds and time points a whole-circuit cycle
# ------------------------------------------------------------------------------
import os
import re
import sys

from .taps import MeasurementError

CYCLES = 20


def cost(log_text, cycles=CYCLES):
    """CPU seconds and time points a cycle between the two rusage reports of a run."""
    seconds = [float(value) for value in re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log_text)]
    points = [int(value) for value in re.findall(r"Transient timepoints\s*=\s*([0-9]+)", log_text)]
    if len(seconds) != 2 or len(points) != 2:
        raise MeasurementError(f"the log holds {len(seconds)} CPU times and {len(points)} point counts, not two of each")
    if seconds[1] <= seconds[0] or points[1] <= points[0]:
        raise MeasurementError("the second report does not follow the first")
    return (seconds[1] - seconds[0]) / cycles, (points[1] - points[0]) / cycles


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("cost: SIGNOFF_DIR must name the run folder")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            seconds, points = cost(handle.read())
    except (OSError, MeasurementError) as error:
        sys.exit(f"cost: {error}")
    print(f"cpu_s_per_cycle = {seconds:.4g}")
    print(f"points_per_cycle = {points:.4g}")


if __name__ == "__main__":
    main()
