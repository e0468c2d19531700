"""The area study: optuna minimises the block's area (ocfilter.opt.area) subject to every line of the fixed
specification, measured by the transistor benches of ocfilter.opt.evaluate.

- Storage: optuna's SQLite storage, build/opt/study.db (resumable: `make opt` again continues the same
  study; inspect with optuna's own CLI, e.g. `optuna trials --study-name ocfilter-area --storage
  sqlite:///build/opt/study.db`).
- Sampler: TPE, seeded, with constraints (optuna's Trial.set_constraint: a trial is feasible when every
  value is <= 0). One value per spec figure, -margin / |limit| of its worst measured value (0 while not measured),
  and one more: the number of evaluation stages the design has not passed. So a trial that stops early is
  infeasible by construction, and among infeasible trials TPE prefers the ones that got further and missed
  by less. The hand-sized design of the committed parameter file is trial 0.
- Parallel: `cores // jobs_per_trial` trials at once (threads that ask and tell the study under one
  lock: optuna's own n_jobs can hand an enqueued trial to two threads on SQLite), each evaluated in its own
  subprocess with OCFILTER_JOBS = jobs_per_trial and its own build folder. With more than one trial at
  once the sampler's seed does not fix the trial sequence (the order results arrive in varies).
- Budget: --trials, a count (never minutes: the same budget asks the same trials on any machine).
- Every trial is kept, feasible or not, with its figures, the stage it stopped at and why (the simulation
  error and its deck, where one failed).
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from ocfilter import parallel, params, spec, spice
from ocfilter.opt import space
from ocfilter.opt.evaluate import BUDGET_REASON, STAGES

OUT = spice.BUILD / "opt"
STORAGE_FILE = OUT / "study.db"
STUDY_NAME = "ocfilter-area"


# Hand-sized seeds enqueued after the committed design when a study starts (Serdijn et al., "Design of High Dynamic Range Fully Integratable Translinear Filters", Fig. 4 reasoning): the
# THD-limited input is a multiple of I_X while the bias / I_Z-chain noise that dominates the idle noise does
# not grow with I_X, so DR rises ~20 log(I_X); the loop products stay translinear only while the class-AB
# peaks keep the loop devices in weak inversion, I_spec ~ W/L (2/4 -> 8/1 is x16).
HAND_SEEDS = (
    {"nfet_w_um": 8.0, "nfet_l_um": 1.0, "i_x_units": 12},
    {"nfet_w_um": 8.0, "nfet_l_um": 1.0, "i_x_units": 20},
    {"nfet_w_um": 12.0, "nfet_l_um": 1.0, "i_x_units": 28},
    {"nfet_w_um": 8.0, "nfet_l_um": 1.0, "i_x_units": 20, "mim_m": 8, "unit_w_um": 2.5, "unit_l_um": 6.0},
)


def enqueue_start(study, base: params.Params) -> None:
    """The committed design (trial 0), then the hand-sized seeds around it."""
    start = space.values_of(base)
    study.enqueue_trial(start, user_attrs={"origin": "committed parameter file"})
    for s in HAND_SEEDS:
        study.enqueue_trial(start | s, user_attrs={"origin": "hand seed"})


def storage_url(path: Path = STORAGE_FILE) -> str:
    return f"sqlite:///{path}"


def constraint_names(figs: dict) -> list[str]:
    return list(figs) + ["stages_not_passed"]


def constraints_of(res: dict, figs: dict) -> list[float]:
    """optuna constraint values of an evaluation (<= 0 each when feasible)."""
    out = []
    for name, fig in figs.items():
        if name in res["figures"]:
            out.append(-fig.margin(res["figures"][name]["value"]) / fig.scale)
        else:
            out.append(0.0)
    out.append(float(len(STAGES) - len(res["passed"])))
    return out


def sampler(seed: int):
    import optuna
    return optuna.samplers.TPESampler(seed=seed, multivariate=True, n_startup_trials=10)


def open_study(seed: int = 1, path: Path = STORAGE_FILE, create: bool = True):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    path.parent.mkdir(parents=True, exist_ok=True)
    if not create and not path.is_file():
        raise FileNotFoundError(f"no study at {path}: run `make opt` first")
    return optuna.create_study(study_name=STUDY_NAME, storage=storage_url(path), direction="minimize",
                               sampler=sampler(seed), load_if_exists=True)


class _Progress:
    def __init__(self, budget_trials, t0):
        self.lock, self.done, self.budget, self.t0 = threading.Lock(), 0, budget_trials, t0

    def line(self, text: str) -> None:
        with self.lock:
            self.done += 1
            of = f"/{self.budget}" if self.budget else ""
            print(f"[opt {self.done}{of}, {(time.time() - self.t0) / 60:.1f} min] {text}", flush=True)


def _evaluate_in_subprocess(number: int, p: params.Params, jobs: int, stages=STAGES,
                            root: Path = OUT) -> tuple[dict, Path]:
    folder = root / "trials" / f"{number:04d}"
    folder.mkdir(parents=True, exist_ok=True)
    pfile = params.dump(p, folder / "params.toml")
    out = folder / "result.json"
    out.unlink(missing_ok=True)
    env = dict(os.environ, OCFILTER_BUILD=str(folder / "build"), OCFILTER_JOBS=str(jobs))
    cmd = [sys.executable, "-m", "ocfilter.opt.evaluate", str(pfile), str(out), "--stages", ",".join(stages)]
    log = folder / "evaluate.log"
    with log.open("w") as fh:
        rc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env).returncode
    if rc != 0 or not out.is_file():
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise RuntimeError(f"trial {number}: the evaluation crashed (exit {rc}), log {log}: {' | '.join(tail)}")
    res = json.loads(out.read_text())
    if res["error"] is None:  # the decks of a clean evaluation are not needed again (a failed one's are kept)
        shutil.rmtree(folder / "build", ignore_errors=True)
    return res, folder


def describe(res: dict, figs: dict) -> str:
    s = f"area {res['area_mm2']:.5f} mm2, passed {','.join(res['passed']) or '-'}"
    if res["feasible"]:
        return s + ": FEASIBLE"
    if res["stopped"]:
        s += f"; stopped at {res['stopped']}: {res['reason']}"
    if res["error"]:
        s += f" ({res['error']})"
    else:
        bad = [k for k in res["figures"] if not figs[k].passes(res["figures"][k]["value"])]
        s += "".join(f"; {k} {res['figures'][k]['value']:.4g} at {res['figures'][k]['where']}" for k in bad)
    return s


def run(trials: int | None = None, jobs_per_trial: int = 2, seed: int = 1, path: Path = STORAGE_FILE,
        stages=STAGES):
    """Run (or continue) the study for `trials` more trials; returns the study."""
    if trials is None:
        raise ValueError("give the study a budget: a number of trials")
    if isinstance(trials, bool) or not isinstance(trials, int) or trials < 1:
        raise ValueError(f"trials must be >= 1, got {trials}")
    if jobs_per_trial < 1:
        raise ValueError(f"jobs per trial must be >= 1, got {jobs_per_trial}")
    spice.pdk_lib()  # a missing kit is an error now, not in every trial
    _, figs = spec.load()
    base = params.load()
    study = open_study(seed, path)
    import optuna
    if not study.trials:  # a new study starts from the hand-sized design (the committed file)
        enqueue_start(study, base)
    for t in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.RUNNING,)):
        # left running by an interrupted run (one study runs at a time): it has no result
        study.tell(t.number, state=optuna.trial.TrialState.FAIL)
        print(f"[opt] trial {t.number} was left running by an interrupted run: marked failed", flush=True)
    n_parallel = max(1, parallel.cores() // jobs_per_trial)
    t0 = time.time()
    prog = _Progress(trials, t0)
    lock = threading.Lock()
    asked = [0]
    names = constraint_names(figs)
    crashed = threading.Event()  # an evaluation crashed (a bug, not a simulation error): no new trials

    def next_trial():
        with lock:
            if crashed.is_set():
                return None
            if asked[0] >= trials:
                return None
            asked[0] += 1
            trial = study.ask()
            return trial, space.suggest(trial)

    def worker():
        while (job := next_trial()) is not None:
            trial, values = job
            try:
                res, folder = _evaluate_in_subprocess(trial.number, space.design(values, base), jobs_per_trial,
                                                      stages, path.parent)
            except BaseException:
                crashed.set()
                with lock:
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                raise
            with lock:
                trial.set_user_attr("result", res)
                trial.set_user_attr("folder", str(folder))
                if res["reason"] == BUDGET_REASON:  # (studies run with a time budget before it was removed)
                    study.tell(trial, state=optuna.trial.TrialState.FAIL)
                else:
                    for n, c in zip(names, constraints_of(res, figs)):
                        trial.set_constraint(n, c)
                    study.tell(trial, res["area_mm2"])
            prog.line(f"trial {trial.number}: " + describe(res, figs))

    print(f"[opt] study {STUDY_NAME} in {path} ({len(study.trials)} trials so far); {n_parallel} trials at once, "
          f"{jobs_per_trial} ngspice jobs each; budget {trials} trials", flush=True)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=n_parallel) as ex:
        for f in [ex.submit(worker) for _ in range(n_parallel)]:
            f.result()  # a crashed evaluation (not a simulation error: those are data) stops the study
    return study


def evaluated(study) -> list:
    """The trials that carry an evaluation (oldest first), those the budget cut short included (their
    result says so)."""
    return [t for t in study.trials if "result" in t.user_attrs]


def best_feasible(study):
    feas = [t for t in evaluated(study) if t.user_attrs["result"]["feasible"]]
    return min(feas, key=_area) if feas else None


def _area(t) -> float:
    return t.user_attrs["result"]["area_mm2"]


def best_by_stage(study, stage: str):
    """The smallest design that passed every stage up to `stage` (inclusive)."""
    k = STAGES.index(stage)
    ok = [t for t in evaluated(study) if t.user_attrs["result"]["passed"][:k + 1] == list(STAGES[:k + 1])]
    return min(ok, key=_area) if ok else None
