"""The width search: placements from the placement model, each routed in windows and then on the whole cell."""

import math
from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import grid
from .place import PlaceModel, model_size, run_solver
from .route import RouteModel, Solution

# solver counts, the same on every machine; every limit is CP-SAT deterministic time
SEED = 1
WORKERS = 2
PLACE_LIMIT = 5.0
ROUTE_LIMIT = 10.0
WHOLE_LIMIT = 3.0
IMPROVE_LIMIT = 1.0
# A placement proved unroutable costs about two units, so a width may try one placement for
# every two units of its count. Until half of those placements or half of the units are spent,
# each must differ in topology from every placement that failed before; the column variants come
# back after that.
PLACEMENT_UNITS = 2.0
TOPOLOGY_SHARE = 0.5
# Each width has its own count, so a build at the recipe's width repeats exactly what the
# exploration did at that width, whatever the narrower widths cost there.
WIDTH_BASE = 20.0
WIDTH_PER_DEVICE = 10.0
# further placements at the routed width that may replace a routing with Metal2 by one without
ALTERNATIVES = 2
# Python's model building is charged as deterministic time by the model's size: about a
# second for 20,000 constraints, as measured when the models were written.
BUILD_CHARGE = 5e-5


def width_count(devices):
    """The units that one width of a cell with this many devices may charge."""
    return WIDTH_BASE + WIDTH_PER_DEVICE * devices


def placement_bound(count):
    """The placements that one width may try on its count."""
    return int(count // PLACEMENT_UNITS)


def topology_share(bound):
    return math.ceil(TOPOLOGY_SHARE * bound)


@dataclass
class Counts:
    place: float = PLACE_LIMIT
    route: float = ROUTE_LIMIT
    whole: float = WHOLE_LIMIT
    width: float | None = None
    placements: int | None = None
    improve: float = IMPROVE_LIMIT
    alternatives: int = ALTERNATIVES


class Ledger:
    """Charges every build and solve of one width to its fixed count."""

    def __init__(self, counts, count):
        self.counts = counts
        self.count = count
        self.charged = 0.0
        self.builds = 0
        self.solves = 0
        self.placements = 0

    def left(self):
        return self.count - self.charged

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
                "charged": round(self.charged, 3), "count": self.count}


def solve_placement(place, limit, assumptions=()):
    """The shortest placement that one worker finds from the constructive hint within its count."""
    solver, status = run_solver(place.m, limit, 1, SEED, assumptions)
    spent = round(solver.deterministic_time, 3)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return solver.StatusName(status), None, spent
    return solver.StatusName(status), place.read(solver), spent


def route_window(cell, recipe, placement, ledger, counts, attempt, metal2=True):
    """Routes one placement on its own model, which holds each net only inside its window."""
    window = RouteModel(cell, recipe, placement.sites, placement)
    attempt.update({f"window_{key}": value for key, value in ledger.build(window.m).items()})
    result, solution, spent = window.solve(ledger.limits(counts.route), WORKERS, SEED, metal2=metal2)
    ledger.solve(spent)
    attempt.update({"window_status": result, "window_time": spent["deterministic_time"]})
    return result, solution


def route(cell, recipe, placement, whole, ledger, counts, attempt):
    """Routes one placement on the width's whole-cell model, which takes it by assumptions.

    Returns the result, the solution and the model, which is built at the width's first placement.
    """
    if whole is None:
        whole = RouteModel(cell, recipe, placement.sites)
        attempt.update({f"whole_{key}": value for key, value in ledger.build(whole.m).items()})
    result, solution, spent = whole.solve(ledger.limits(counts.route), WORKERS, SEED, whole.assumptions(placement),
                                          plain_first=False)
    ledger.solve(spent)
    attempt.update({"whole_status": result, "whole_time": spent["deterministic_time"]})
    return result, solution, whole


def every_column(whole, placement, ledger, counts):
    """Proves the placement's flips and shares unroutable with the columns and band left free, or not."""
    relaxed, _, spent = whole.solve(ledger.limits(counts.whole), WORKERS, SEED,
                                    whole.assumptions(placement, columns=False), plain_first=False)
    ledger.solve(spent)
    return relaxed, spent["deterministic_time"]


def flips_and_shares(placement):
    return (tuple(sorted((name, bool(flipped)) for name, (_, flipped) in placement.devices.items())),
            tuple(sorted(placement.shares)))


def in_windows(cell, recipe, placement, routed, ledger, counts, attempt):
    """Routes a placement that routed on the whole-cell model again in its windows, where the
    improvement reaches a bound, and keeps the routing of least objective."""
    if ledger.left() <= 0:
        return routed
    _, solution = route_window(cell, recipe, placement, ledger, counts, attempt)
    if solution is None or solution.objective >= routed.objective:
        return routed
    attempt["result"] = "routed, then again in its windows"
    return solution


def metal2_edges(solution):
    return len(solution.metal2_edges) + len(solution.metal2_across)


def new_attempt(tried, placement, status, spent, purpose=None):
    attempt = {"sites": placement.sites, "index": len(tried) + 1, "placement_status": status,
               "placement_objective": placement.objective, "placement_bound": placement.bound,
               "placement_time": spent}
    if purpose:
        attempt["purpose"] = purpose
    tried.append(attempt)
    return attempt


def without_metal2(place, best, ledger, counts, tried, assumptions):
    """Looks at a few more placements of the width for a routing without Metal2."""
    for _ in range(counts.alternatives):
        if ledger.left() <= 0:
            break
        status, placement, spent = solve_placement(place, ledger.limits(counts.place)[0], assumptions)
        ledger.solve(spent)
        if placement is None:
            break
        ledger.placements += 1
        attempt = new_attempt(tried, placement, status, spent, "without Metal2")
        _, solution = route_window(place.cell, place.recipe, placement, ledger, counts, attempt, metal2=False)
        place.cut(placement)
        if solution is not None and metal2_edges(solution) < metal2_edges(best):
            attempt["result"] = "routed without Metal2"
            return solution
        attempt["result"] = "kept the earlier routing"
    return best


def search_width(cell, recipe, sites, counts):
    """Searches one width on its own count; returns the solution (or None), the width's record and its placements."""
    cell = grid.canonical(cell)
    count = counts.width if counts.width is not None else width_count(len(cell.devices))
    ledger = Ledger(counts, count)
    bound = counts.placements if counts.placements is not None else placement_bound(count)
    share = topology_share(bound)
    width = {"sites": sites, "placement_bound": bound, "topology_share": share}
    tried = []
    try:
        place = PlaceModel(cell, recipe, sites)
    except grid.GeneratorError as error:
        width.update({"status": "INFEASIBLE", "note": str(error)})
        return None, _close(width, ledger), tried
    width.update({f"placement_{key}": value for key, value in ledger.build(place.m).items()})
    width["restrictions"] = list(place.restrictions)
    topologies = place.m.NewBoolVar("topologies_first")
    held = share > 0
    whole = None
    undecided = False
    unroutable = {}
    columns_tried = set()

    def every_column_proofs():
        """Tries every column of each unroutable topology's flips and shares at once."""
        for key, (placement, attempt) in unroutable.items():
            if key in columns_tried:
                continue
            if ledger.left() <= 0 or "every_column_stopped" in width:
                break
            status, spent = every_column(whole, placement, ledger, counts)
            attempt.update({"every_column_status": status, "every_column_time": spent})
            columns_tried.add(key)
            if status == "INFEASIBLE":
                place.cut(placement, columns=False)
                attempt["result"] = "cut with its flips and shares, unroutable at any column"
            elif status not in ("OPTIMAL", "FEASIBLE"):
                # The proofs of one width are alike in size, so after one ends undecided the rest of
                # them would too, and their units buy more placements instead.
                width["every_column_stopped"] = f"after placement {attempt['index']} ended {status}"

    def drop(reason):
        width["topologies_dropped"] = f"after {len(tried)} placements, {reason}"
        every_column_proofs()

    while True:
        if ledger.left() <= 0:
            width.update({"status": "UNKNOWN", "note": "the width's count ran out"})
            break
        if held and (len(tried) >= share or ledger.charged >= TOPOLOGY_SHARE * ledger.count):
            held = False
            drop("half of the width's placements or units")
            continue
        assumptions = [topologies] if held else []
        status, placement, spent = solve_placement(place, ledger.limits(counts.place)[0], assumptions)
        ledger.solve(spent)
        if status == "INFEASIBLE" and held and tried:
            held = False
            drop("no new topology left")
            continue
        if status == "INFEASIBLE":
            width["status"] = "UNKNOWN" if undecided else "INFEASIBLE"
            width["note"] = (f"no placement left after {len(tried)} cuts"
                             + (", some of them on undecided routings" if undecided else ""))
            break
        if placement is None:
            width.update({"status": "UNKNOWN", "note": f"the placement model ended {status} within its count"})
            break
        if len(tried) >= bound:
            width.update({"status": "UNKNOWN",
                          "note": f"{len(tried)} placements tried, the bound for a width, and more are left"})
            break
        ledger.placements += 1
        attempt = new_attempt(tried, placement, status, spent)
        result, solution, whole = route(cell, recipe, placement, whole, ledger, counts, attempt)
        if solution is not None:
            attempt["result"] = "routed"
            solution = in_windows(cell, recipe, placement, solution, ledger, counts, attempt)
            if metal2_edges(solution):
                place.cut(placement)
                solution = without_metal2(place, solution, ledger, counts, tried, assumptions)
            width["status"] = solution.status
            return solution, _close(width, ledger), tried
        place.cut(placement)
        place.topology_cut(placement, topologies)
        attempt["result"] = "cut, unroutable" if result == "INFEASIBLE" else "cut, routing undecided"
        undecided = undecided or result != "INFEASIBLE"
        key = flips_and_shares(placement)
        if result == "INFEASIBLE" and key not in columns_tried and key not in unroutable:
            unroutable[key] = (placement, attempt)
            if not held:
                every_column_proofs()
    return None, _close(width, ledger), tried


def _close(width, ledger):
    width.update(ledger.record())
    return width


def search(cell, recipe, counts=None):
    """Solves at the recipe's width, or tries each width from the least up when the recipe gives none.

    Returns the solution (or None) and the record for the status.
    """
    counts = counts or Counts()
    if recipe.sites:
        sites_list = [recipe.sites]
    else:
        sites_list = range(grid.minimum_sites(cell, recipe), recipe.max_sites + 1)
    widths = []
    tried = []
    for sites in sites_list:
        solution, width, attempts = search_width(cell, recipe, sites, counts)
        widths.append(width)
        tried += attempts
        if solution is not None:
            solution.counts.update({key: width[key] for key in ("builds", "solves", "placements", "charged", "count")})
            return solution, _record(recipe, widths, tried, solution.sites)
    return None, _record(recipe, widths, tried, None)


def _record(recipe, widths, tried, sites):
    record = {key: sum(width.get(key, 0) for width in widths) for key in ("builds", "solves", "placements")}
    record["charged"] = round(sum(width.get("charged", 0.0) for width in widths), 3)
    record["count"] = max((width.get("count", 0.0) for width in widths), default=0.0)
    if recipe.sites:
        record["searched"] = "recipe width"
        record["least_width_proved"] = False
        if sites is None:
            record["note"] = (f"the recipe's width of {recipe.sites} sites did not route within its count, so the "
                              "recipe is out of date (make explore)")
        else:
            record["note"] = "narrower widths were not searched in this build"
    else:
        record["searched"] = "from the least width"
        narrower = [width for width in widths if width["sites"] != sites]
        record["least_width_proved"] = sites is not None and all(width["status"] == "INFEASIBLE" for width in narrower)
    record["restrictions"] = sorted({name for width in widths for name in width.get("restrictions", [])})
    record["widths"] = widths
    record["placements_tried"] = tried
    return record


def unsolved(cell, recipe, record):
    """The status of a cell with no routed placement: INFEASIBLE only if every width was proved so."""
    proved = all(width.get("status") == "INFEASIBLE" for width in record["widths"])
    return Solution(recipe.sites or recipe.max_sites, "INFEASIBLE" if proved and record["widths"] else "UNKNOWN")
