import math


class PointError(Exception):
    pass


# ROWS

def rows_by_name(spec_rows, names):
    """The rows named, from the limits file and the project's own rows. An unknown name is an error."""
    known = {row["name"]: row for row in spec_rows}
    missing = [name for name in names if name not in known]
    if missing:
        raise PointError(f"no specification row {', '.join(missing)}")
    return [known[name] for name in names]


def cload_key(word):
    return f"cload_{word}"


def row_values(figures, row, corners):
    """Every value of a row's figure at its loads and at each corner, as (where, value).

    figures maps 'bench/corner' or 'bench/corner_cload_X' to the post script's figures of that run.
    A run or a figure that is missing, or a value that is not a finite number, fails the point.
    """
    bench, name = row["figure"].split(".", 1)
    loads = row.get("at", {}).get("cload", [None])
    values = []
    for corner in corners:
        for load in loads:
            where = f"{bench}/{corner}" if load is None else f"{bench}/{corner}_{cload_key(load)}"
            if where not in figures:
                raise PointError(f"no run {where}")
            if name not in figures[where]:
                raise PointError(f"{where} printed no {name}")
            value = figures[where][name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PointError(f"{where}: {name} is {value!r}, not a number")
            values.append((where, float(value)))
    return values


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


# ONE POINT

def evaluate(figures, objective_rows, constraint_rows, corners):
    """Worst objective value over every load and corner, and each constraint that is missed."""
    worst = None
    for row in objective_rows:
        for where, value in row_values(figures, row, corners):
            if worst is None or value < worst[1]:
                worst = (where, value)
    if worst is None:
        raise PointError("the objective has no value")

    missed = []
    worst_of_row = {}
    for row in constraint_rows:
        for where, value in row_values(figures, row, corners):
            if not meets(row, value):
                missed.append((row["name"], where, value))
            # the value furthest towards the limit, for the table
            sense = -1 if "min" in row else 1
            current = worst_of_row.get(row["name"])
            if current is None or sense * value > sense * current[1]:
                worst_of_row[row["name"]] = (where, value)
    return {"objective": worst, "missed": missed, "worst": worst_of_row}


def gain_over_control(point, control, corners, loads, names=("sf_inv_4_td_ps",)):
    """Average-delay gain of a point over its control without the pull-up, worst over loads, corners
    and the delay figures named (one for each input of a cell with more than one)."""
    worst = None
    for corner in corners:
        for load in loads:
            where = f"delay/{corner}_{cload_key(load)}"
            for name in names:
                values = []
                for figures in (point, control):
                    if where not in figures or name not in figures[where]:
                        raise PointError(f"no {name} in {where}")
                    value = figures[where][name]
                    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                        raise PointError(f"{where}: {name} is {value!r}")
                    values.append(value)
                gain = 100 * (values[1] - values[0]) / values[1]
                if worst is None or gain < worst[1]:
                    worst = (f"{where} {name}" if len(names) > 1 else where, gain)
    if worst is None:
        raise PointError("no load or corner to compare with the control")
    return worst


# CHOICE

def rank(points):
    """Points that ran, best first: those that miss nothing by the objective, then by fewest misses."""
    ran = [point for point in points if point.get("status") == "ok"]
    return sorted(ran, key=lambda point: (len(point["missed"]), -point["objective"][1], point["label"]))


def pick(points, control_gain):
    """The best point once its control check is counted as one more row value.

    control_gain(point) gives the worst gain over the control, or raises PointError when the
    control did not run. A control that did not run, or a gain that is not above zero, counts
    as a miss, so a point is never chosen on a control check that was not made.
    """
    ranked = rank(points)
    if not ranked:
        raise PointError("no point ran")
    checked = []
    for point in ranked:
        try:
            where, gain = control_gain(point)
            note = None if gain > 0 else f"no faster than its control at {where} ({gain:.2f} %)"
        except PointError as error:
            note = str(error)
        checked.append((len(point["missed"]) + (note is not None), -point["objective"][1], point["label"], point, note))
    checked.sort(key=lambda item: item[:3])
    chosen = checked[0][3]
    notes = [(item[2], item[4]) for item in checked if item[4] is not None]
    return chosen, notes
