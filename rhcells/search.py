"""The width search: placements from the placement model, each routed in windows and then on the whole cell."""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import grid
from .place import PlaceModel, hint_from, model_size, run_solver
from .route import RouteModel, Solution

# solver counts, the same on every machine; every limit is CP-SAT deterministic time
SEED = 1
WORKERS = 2
PLACE_LIMIT = 5.0
PLACE_IMPROVE_LIMIT = 5.0
ROUTE_LIMIT = 10.0
WHOLE_LIMIT = 3.0
IMPROVE_LIMIT = 1.0
CELL_LIMIT = 300.0
PLACEMENTS_PER_WIDTH = 4
# further placements at the routed width that may replace a routing with Metal2 by one without
EXPLORE_PLACEMENTS = 2
# Python's model building is charged as deterministic time by the model's size: about a
# second for 20,000 constraints, as measured when the models were written.
BUILD_CHARGE = 5e-5


@dataclass
class Counts:
    place: float = PLACE_LIMIT
    route: float = ROUTE_LIMIT
    whole: float = WHOLE_LIMIT
    cell: float = CELL_LIMIT
    placements: int = PLACEMENTS_PER_WIDTH
    improve: float = IMPROVE_LIMIT
    explore: int = EXPLORE_PLACEMENTS
    place_improve: float = PLACE_IMPROVE_LIMIT


class Ledger:
    """Charges every build and solve of one cell to its fixed count."""

    def __init__(self, counts):
        self.counts = counts
        self.charged = 0.0
        self.builds = 0
        self.solves = 0
        self.placements = 0

    def left(self):
        return self.counts.cell - self.charged

    def build(self, model):
        variables, constraints = model_size(model)
        self.builds += 1
        self.charged += BUILD_CHARGE * constraints
        return {"variables": variables, "constraints": constraints}

    def solve(self, spent):
        """Charges one solve, or the several of one routing, given their counts."""
        if isinstance(spent, dict):
            self.solves += spent["solves"]
            self.charged += spent["deterministic_time"]
        else:
            self.solves += 1
            self.charged += spent

    def limits(self, find, improve=None):
        left = max(self.left(), 0.01)
        return min(find, left), min(self.counts.improve if improve is None else improve, left)

    def record(self):
        return {"builds": self.builds, "solves": self.solves, "placements": self.placements,
                "charged": round(self.charged, 3), "count": self.counts.cell}


def solve_placement(place, limits):
    """A first placement by one worker, then a shorter span from it as a hint by the given workers."""
    find, improve = limits
    plain = place.m.clone()
    plain.clear_objective()
    solver, status = run_solver(plain, find, 1, SEED)
    spent = solver.deterministic_time
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return solver.StatusName(status), None, round(spent, 3)
    first = solver
    hint_from(place.m, first)
    solver, status = run_solver(place.m, improve, WORKERS, SEED)
    spent += solver.deterministic_time
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return solver.StatusName(status), place.read(solver), round(spent, 3)
    placement = place.read(first, objective=False)
    return "FEASIBLE", placement, round(spent, 3)


def route_window(cell, recipe, placement, ledger, counts, attempt, metal2=True):
    """Routes one placement in its windows and records the model and its outcome in the attempt."""
    window = RouteModel(cell, recipe, placement.sites, placement)
    attempt.update({f"window_{key}": value for key, value in ledger.build(window.m).items()})
    result, solution, spent = window.solve(ledger.limits(counts.route), WORKERS, SEED, metal2=metal2)
    ledger.solve(spent)
    attempt.update({"window_status": result, "window_time": spent["deterministic_time"]})
    return result, solution


def route(cell, recipe, placement, whole, ledger, counts, attempt):
    """Routes one placement in its windows, then on the whole cell; returns the result, solution and whole model."""
    sites = placement.sites
    result, solution = route_window(cell, recipe, placement, ledger, counts, attempt)
    if solution is not None:
        return result, solution, whole
    if whole is None:
        whole = RouteModel(cell, recipe, sites)
        attempt.update({f"whole_{key}": value for key, value in ledger.build(whole.m).items()})
    result, solution, spent = whole.solve(ledger.limits(counts.whole), WORKERS, SEED, whole.assumptions(placement),
                                          plain_first=False)
    ledger.solve(spent)
    attempt.update({"whole_status": result, "whole_time": spent["deterministic_time"]})
    if result != "INFEASIBLE":
        return result, solution, whole

    # the same flips and shares with the columns and band left free
    relaxed, _, spent = whole.solve(ledger.limits(counts.whole), WORKERS, SEED,
                                    whole.assumptions(placement, columns=False), plain_first=False)
    ledger.solve(spent)
    attempt.update({"relaxed_status": relaxed, "relaxed_time": spent["deterministic_time"]})
    return ("INFEASIBLE_EVERY_COLUMN" if relaxed == "INFEASIBLE" else result), None, whole


def metal2_edges(solution):
    return len(solution.metal2_edges)


def explore(cell, recipe, place, best, ledger, counts, tried):
    """Looks at a few more placements of the width for a routing without Metal2."""
    for _ in range(counts.explore):
        if ledger.left() <= 0:
            break
        status, placement, spent = solve_placement(place, ledger.limits(counts.place, counts.place_improve))
        ledger.solve(spent)
        if placement is None:
            break
        ledger.placements += 1
        attempt = {"sites": placement.sites, "index": len(tried) + 1, "placement_status": status,
                   "placement_objective": placement.objective, "placement_time": spent, "purpose": "explore"}
        tried.append(attempt)
        _, solution = route_window(cell, recipe, placement, ledger, counts, attempt, metal2=False)
        place.cut(placement)
        if solution is not None and metal2_edges(solution) < metal2_edges(best):
            attempt["result"] = "routed without Metal2"
            return solution
        attempt["result"] = "kept the earlier routing"
    return best


def search(cell, recipe, counts=None):
    """Tries each width from the least up; returns the solution (or None) and the record for the status."""
    counts = counts or Counts()
    ledger = Ledger(counts)
    widths = []
    tried = []
    least_proved = True
    out_of_count = False
    for sites in range(grid.minimum_sites(cell, recipe), recipe.max_sites + 1):
        width = {"sites": sites}
        widths.append(width)
        if ledger.left() <= 0:
            width["status"] = "UNKNOWN"
            width["note"] = "the cell's count ran out before this width"
            out_of_count = True
            break
        try:
            place = PlaceModel(cell, recipe, sites)
        except grid.GeneratorError as error:
            width["status"] = "INFEASIBLE"
            width["note"] = str(error)
            continue
        width.update({f"placement_{key}": value for key, value in ledger.build(place.m).items()})
        whole = None
        undecided = False
        count = 0
        while True:
            if ledger.left() <= 0:
                width["status"] = "UNKNOWN"
                width["note"] = "the cell's count ran out"
                undecided = out_of_count = True
                break
            status, placement, spent = solve_placement(place, ledger.limits(counts.place, counts.place_improve))
            ledger.solve(spent)
            if status == "INFEASIBLE":
                width["status"] = "UNKNOWN" if undecided else "INFEASIBLE"
                width["note"] = (f"no placement left after {count} cuts"
                                 + (", some of them on undecided routings" if undecided else ""))
                break
            if placement is None:
                width["status"] = "UNKNOWN"
                width["note"] = f"the placement model ended {status} within its count"
                undecided = True
                break
            if count >= counts.placements:
                width["status"] = "UNKNOWN"
                width["note"] = f"{count} placements tried, the count for a width, and more are left"
                undecided = True
                break
            count += 1
            ledger.placements += 1
            attempt = {"sites": sites, "index": len(tried) + 1, "placement_status": status,
                       "placement_objective": placement.objective, "placement_bound": placement.bound,
                       "placement_time": spent}
            tried.append(attempt)
            result, solution, whole = route(cell, recipe, placement, whole, ledger, counts, attempt)
            if solution is not None:
                attempt["result"] = "routed"
                if metal2_edges(solution):
                    place.cut(placement)
                    solution = explore(cell, recipe, place, solution, ledger, counts, tried)
                width["status"] = solution.status
                solution.counts = ledger.record()
                return solution, _record(ledger, widths, tried, least_proved, sites)
            if result == "INFEASIBLE_EVERY_COLUMN":
                place.cut(placement, columns=False)
                attempt["result"] = "cut with its flips and shares, unroutable at any column"
            elif result == "INFEASIBLE":
                place.cut(placement)
                attempt["result"] = "cut, unroutable"
            else:
                place.cut(placement)
                attempt["result"] = "cut, routing undecided"
                undecided = True
        if undecided:
            least_proved = False
        if out_of_count:
            break
    return None, _record(ledger, widths, tried, least_proved, None, out_of_count)


def _record(ledger, widths, tried, least_proved, sites, out_of_count=False):
    record = ledger.record()
    record["widths"] = widths
    record["placements_tried"] = tried
    record["least_width_proved"] = least_proved and sites is not None
    record["out_of_count"] = out_of_count
    return record


def unsolved(cell, recipe, record):
    """The status of a cell with no routed placement: INFEASIBLE only if every width was proved so."""
    proved = all(width.get("status") == "INFEASIBLE" for width in record["widths"])
    return Solution(recipe.max_sites, "INFEASIBLE" if proved and record["widths"] else "UNKNOWN")
