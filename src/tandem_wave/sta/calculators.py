# ==============================================================================
# calculators.py    every OpenSTA delay calculator on the pi loads
# ==============================================================================

from pathlib import Path

from . import region, unseen

CALCULATORS = ("ccs_ceff", "dmp_ceff_elmore", "dmp_ceff_two_pole", "prima", "arnoldi")
REGION      = ("ccs_ceff recomputed with 2^(-t/RC)", "ccs_ceff recomputed with e^(-t/RC)")
BASES       = dict(zip(REGION, ("exp2", "exp")))
QUANTITIES  = ("delay", "slew")
NAME        = "calculator"


class CalculatorError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def spice_values(simulated, plan, case, edge):
    key = unseen.simulated_key(plan, case, edge)
    if key not in simulated:
        raise CalculatorError(f"no ngspice result for {plan.cell} {plan.label} {plan.corner} "
                              f"{case.label} {edge}")
    return simulated[key]


def run(pool, build, conventions, plans, simulated):
    """Rows of every calculator and of the region recompute on every pi case and edge."""
    jobs, keys = [], []
    for plan in plans:
        pi_cases = [case for case in plan.cases if case.kind == "pi"]
        if not pi_cases:
            raise CalculatorError(f"{plan.cell} {plan.label} {plan.corner}: plan holds no "
                                  f"pi case")
        for calculator in CALCULATORS:
            folder = unseen.plan_folder(build, plan, "calculators") / calculator
            jobs.append(unseen.sta_job(build, plan, pi_cases, calculator, folder, NAME,
                                       keep_crash=True))
            keys.append((plan, pi_cases, calculator))
    results = pool.map(lambda job, folder: job(), jobs)

    rows = []
    for (plan, pi_cases, calculator), timed in zip(keys, results):
        model = f"opensta {calculator}"
        for case in pi_cases:
            for edge in unseen.EDGES:
                base = unseen.base_row(plan, case, edge)
                spice = spice_values(simulated, plan, case, edge)
                for index, quantity in enumerate(QUANTITIES):
                    value = timed if isinstance(timed, unseen.Crash) else \
                        timed[(case, edge)][index]
                    rows.append(unseen.compared_row(base, quantity, model, value,
                                                    spice[index]))

    # region recompute
    for plan in plans:
        vdd = conventions["corners"][plan.corner]["vdd"]
        for case in (case for case in plan.cases if case.kind == "pi"):
            for edge in unseen.EDGES:
                base = unseen.base_row(plan, case, edge)
                spice = spice_values(simulated, plan, case, edge)
                found = region.recompute(plan.liberty, plan.cell, edge, case.slew, case.c1,
                                         case.r, case.c2, vdd, plan.pin, plan.group_when)
                for model in REGION:
                    for index, quantity in enumerate(QUANTITIES):
                        rows.append(unseen.compared_row(base, quantity, model,
                                                        found[BASES[model]][index],
                                                        spice[index]))
    return rows


# ------------------------------------------------------------------------------
# Worst row
# ------------------------------------------------------------------------------

def worst_by_calculator(rows):
    """Model -> row with the largest error against its limit; a crash ranks above any figure."""
    rows = list(rows)
    if not rows:
        raise ValueError("no calculator rows to pick from")
    found = {}
    for row in rows:
        rank = (row["result"] == "crash", row["ratio"])
        best = found.get(row["model"])
        if best is None or rank > (best["result"] == "crash", best["ratio"]):
            found[row["model"]] = row
    return found
