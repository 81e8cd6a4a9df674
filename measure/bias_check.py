# Bias lines of a DC or AC bench against the rails

from measure.rails import check_rails
from measure.waves import (MeasureError, FIGURE_LINE, print_figures, progress, read_figures, run,
                           signoff_file, supply_voltage)

PREFIX = "bias_"
SUFFIX = "_v"


def bias_names(path):
    names = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match:
                name = match.group(1).lower()
                if name.startswith(PREFIX) and name.endswith(SUFFIX) and name not in names:
                    names.append(name)
    if not names:
        raise MeasureError(f"{path}: no {PREFIX}*{SUFFIX} figures, so no bias line was checked")
    return names


def main():
    path = signoff_file("run.log")
    vdd = supply_voltage()
    progress(f"bias_check: reading {path}")
    figures = read_figures(path, bias_names(path))
    extremes = check_rails(figures, vdd)
    for name, (low, _) in extremes.items():
        progress(f"bias_check: {name} = {low:.4f} V")
    print_figures({"bias_lines_checked": len(extremes)})


if __name__ == "__main__":
    run(main)
