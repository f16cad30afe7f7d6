import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

from ovlet.progress import Progress
from ovlet.spice import measure
from ovlet.spice.cache import Cache
from ovlet.spice.worker import run_job

ATTEMPTS = 3


class SimulationError(Exception):
    """A point that the tables need did not run. Nothing is written for it.

    The message is one line; the decks and logs of the failed points are in
    the file named by path.
    """

    def __init__(self, message, path=None):
        super().__init__(message)
        self.path = path


def failure_text(failures):
    """Label, error, deck and log tail of every failed point."""
    parts = []
    for point, answer in failures:
        parts.append(f"=== {point.get('label', point['key'])}\nkey {point['key']}\n{answer['error']}\n"
                     f"--- deck ---\n{point.get('deck', '')}\n--- log tail ---\n{answer.get('log', '')}\n")
    return "\n".join(parts)


def raise_failures(failures, run_root):
    """Raise one line for the failed points, with their decks and logs written to a file under run_root."""
    point, answer = failures[0]
    path = Path(run_root) / f"failed-{point['key'][:16]}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(failure_text(failures))
    error = (str(answer["error"]).strip().splitlines() or ["no message"])[0]
    raise SimulationError(f"{len(failures)} point(s) failed; first: {point.get('label', point['key'])}: {error} "
                          f"(decks and logs in {path})", path)


class Runner:
    """Sends jobs of points to an executor and keeps their results in the cache.

    Any executor with submit() works. Without one, a local process pool with a
    worker per core is made, and replaced whenever a worker leaves. Every
    point is counted on progress when it is planned and again when it is
    done, whether simulated, failed or taken from the cache.
    """

    def __init__(self, kit, executor=None, workers=None, cache=None, run_root="build/run"):
        self.kit = kit
        self.executor = executor
        self.own_pool = executor is None
        self.workers = workers or len(os.sched_getaffinity(0))
        self.cache = cache if cache is not None else Cache()
        self.run_root = str(Path(run_root).resolve())
        self.simulated = 0
        self.progress = Progress()

    def _pool(self):
        if self.executor is None:
            self.executor = ProcessPoolExecutor(max_workers=self.workers)
        return self.executor

    def close(self):
        if self.own_pool and self.executor is not None:
            self.executor.shutdown()
            self.executor = None

    def _job(self, points):
        return {
            "points": points,
            "fractions": list(measure.FRACTIONS),
            "run_root": self.run_root,
            "spiceinit": str(self.kit.path("libs.tech/ngspice/.spiceinit")),
            "pdk_root": str(self.kit.root.parent),
        }

    def split(self, points):
        """Deal the points of one deck into a job per worker."""
        count = max(1, min(self.workers, len(points)))
        return [points[index::count] for index in range(count)]

    def run(self, jobs, failures=None):
        """Run lists of points; return results by key.

        Any failure raises, unless a failures list is given, which then
        receives (point, answer) for each point that failed.
        """
        jobs = [list(points) for points in jobs]
        self.progress.plan(sum(len(points) for points in jobs))
        results = {}
        pending = []
        for points in jobs:
            missing = []
            for point in points:
                cached = self.cache.get(point["key"])
                if cached is None:
                    missing.append(point)
                else:
                    results[point["key"]] = cached
            if missing:
                pending.append(missing)
            self.progress.advance(len(points) - len(missing))

        found_failures = []
        attempts = {}
        while pending:
            pool = self._pool()
            futures = {pool.submit(run_job, self._job(points)): points for points in pending}
            pending = []
            broken = False
            for future in as_completed(futures):
                points = futures[future]
                try:
                    answers = future.result()
                except BrokenProcessPool:
                    broken = True
                    answers = []
                by_key = {answer["key"]: answer for answer in answers}
                retry = []
                for point in points:
                    answer = by_key.get(point["key"])
                    if answer is None or answer.get("died"):
                        retry.append(point)
                    elif "error" in answer:
                        found_failures.append((point, answer))
                    else:
                        self.simulated += 1
                        self.cache.put(point["key"], answer["result"])
                        results[point["key"]] = answer["result"]
                self.progress.advance(len(points) - len(retry))
                if retry:
                    first = retry[0]["key"]
                    attempts[first] = attempts.get(first, 0) + 1
                    if attempts[first] >= ATTEMPTS:
                        for point in retry:
                            found_failures.append((point, {"error": f"no result after {ATTEMPTS} attempts"}))
                        self.progress.advance(len(retry))
                    else:
                        pending.append(retry)
            if broken and self.own_pool:
                self.executor.shutdown(wait=False, cancel_futures=True)
                self.executor = None

        if found_failures:
            if failures is None:
                raise_failures(found_failures, self.run_root)
            failures.extend(found_failures)
        return results
