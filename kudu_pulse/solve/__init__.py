"""Constraint solvers: placement (place.py), routing (route.py), fit checks (fit.py).

All CP-SAT runs use one worker, a fixed seed and a deterministic-time limit,
so the same inputs give the same answer on any machine.
"""

SEED = 20261216


def solver_params(solver, max_deterministic_time: float) -> None:
    p = solver.parameters
    # one worker is deterministic (an interleaved portfolio was not, run to run);
    # without LP and presolve it reaches good routings far sooner on these models
    p.num_workers = 1
    p.linearization_level = 0
    p.cp_model_presolve = False
    p.random_seed = SEED
    p.max_deterministic_time = max_deterministic_time
    p.log_search_progress = False
