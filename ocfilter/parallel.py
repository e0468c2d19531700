"""Run independent evaluations across the available cores, with progress on stdout."""
from __future__ import annotations

import os
import sys
from concurrent.futures import ProcessPoolExecutor


def affinity() -> int:
    """The cores this process may run on (its CPU affinity: a run pinned to 2 cores of 8 has 2)."""
    return max(1, len(os.sched_getaffinity(0)))


def cores() -> int:
    """The workers a run is given: OCFILTER_JOBS, else every core it may run on."""
    env = os.environ.get("OCFILTER_JOBS")
    return max(1, int(env)) if env else affinity()


def _worker_init():
    # one pool: inside a worker, ngspice runs one at a time and a nested pmap runs in line
    os.environ["OCFILTER_JOBS"] = "1"


def pmap(fn, items, label: str):
    """[fn(x) for x in items] in a process pool; prints 'label k/n' as results arrive.
    An exception in any item propagates (no silent gaps). The pool is the only one: its workers run their
    ngspice decks one at a time (OCFILTER_JOBS=1 inside), so the cores are never oversubscribed."""
    items = list(items)
    out = [None] * len(items)
    if cores() == 1 or len(items) == 1:
        for k, x in enumerate(items):
            out[k] = fn(x)
            print(f"[{label}] {k + 1}/{len(items)}", file=sys.stderr, flush=True)
        return out
    with ProcessPoolExecutor(max_workers=min(cores(), len(items)), initializer=_worker_init) as ex:
        futs = {ex.submit(fn, x): k for k, x in enumerate(items)}
        from concurrent.futures import as_completed
        for n, fut in enumerate(as_completed(futs), 1):
            out[futs[fut]] = fut.result()
            print(f"[{label}] {n}/{len(items)}", file=sys.stderr, flush=True)
    return out
