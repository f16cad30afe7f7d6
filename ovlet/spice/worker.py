import fcntl
import os
import shutil
import time as time_module
from pathlib import Path

import numpy as np

from ovlet.spice import measure
from ovlet.spice.deck import alter_commands, alterable
from ovlet.spice.measure import MeasureError
from ovlet.spice.ngspice import Ngspice, NgspiceDead, NgspiceError
from ovlet.spice.waves import WaveError, decimate

WORKER_DIED = 70

_state = {}


class PointError(Exception):
    pass


def _claim_folder(run_root):
    """Take the first run folder w<N> whose lock no live process holds."""
    root = Path(run_root)
    root.mkdir(parents=True, exist_ok=True)
    number = 0
    while True:
        lock = open(root / f"w{number}.lock", "w")
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            lock.close()
            number += 1
            continue
        folder = root / f"w{number}"
        folder.mkdir(exist_ok=True)
        return folder, lock


def _setup(job):
    """First job in a process: run folder, environment, one ngspice instance."""
    folder, lock = _claim_folder(job["run_root"])
    shutil.copyfile(job["spiceinit"], folder / ".spiceinit")
    os.chdir(folder)
    os.environ["PDK_ROOT"] = job["pdk_root"]
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ["OMP_NUM_THREADS"] = "1"
    engine = Ngspice()
    engine.command("set num_threads=1")
    _state.update(engine=engine, folder=folder, lock=lock, fixed=None)


def _measure(engine, request, vdd, fractions):
    kind = request["kind"]
    if kind == "op_power":
        watts = 0.0
        for source, node in request["sources"]:
            watts -= float(engine.vector(node.lower())[0]) * float(engine.vector(f"{source.lower()}#branch")[0])
        return {"watts": watts}
    if kind == "op_level":
        return {"volts": float(engine.vector(request["node"].lower())[0])}
    time = engine.vector("time")
    if kind in ("edge", "coupled_edge"):
        t_in, times = measure.measure_edge(
            time,
            engine.vector(request["input"].lower()),
            engine.vector(request["output"].lower()),
            vdd,
            request["input_rising"],
            request["output_rising"],
            fractions,
            request["start"],
            request["stop"],
            last=kind == "coupled_edge",
            held=request.get("held"),
        )
        return {"t_in": t_in, "times": [float(x) for x in times]}
    if kind == "charge":
        current = engine.vector(f"{request['source'].lower()}#branch")
        return {"charge": measure.window_integral(time, current, request["start"], request["stop"])}
    if kind == "probe":
        outputs = {node: (engine.vector(node.lower()), level) for node, level in request["outputs"].items()}
        return measure.probe(time, engine.vector(request["reference"].lower()), request["reference_rising"],
                             outputs, vdd, request["start"], request["stop"])
    if kind == "power":
        sources = [(engine.vector(node.lower()), engine.vector(f"{source.lower()}#branch"))
                   for source, node in request["sources"]]
        return {"watts": measure.mean_power(time, sources, request["start"], request["stop"])}
    if kind == "level":
        return {"volts": float(np.interp(request["at"], time, engine.vector(request["node"].lower())))}
    if kind == "elapsed":
        return {"seconds": _state.get("tran_seconds")}
    if kind == "range":
        volts = engine.vector(request["node"].lower())
        inside = (time >= request["start"]) & (time <= request["stop"])
        if not inside.any():
            raise MeasureError(f"no sample of {request['node']} in the window")
        return {"low": float(volts[inside].min()) / vdd, "high": float(volts[inside].max()) / vdd}
    if kind == "record":
        return _record(engine, time, request, vdd, fractions)
    if kind == "levels":
        return {node: float(np.interp(request["at"], time, engine.vector(node.lower())))
                for node in request["nodes"]}
    raise PointError(f"unknown measurement {kind!r}")


def _record(engine, time, request, vdd, fractions):
    """Boundary waveforms of a stage recording from the input's 50 % crossing, and the victim's edge."""

    t_in, times = measure.measure_edge(time, engine.vector(request["input"].lower()),
                                       engine.vector(request["output"].lower()), vdd, request["input_rising"],
                                       request["output_rising"], fractions, request["start"], request["stop"])
    begin, stop = request["begin"], request["stop"]
    inside = (time > begin) & (time < stop)
    times_kept = np.concatenate([[begin], time[inside], [stop]])
    waves = {}
    for name, vector in request["nodes"].items():
        volts = engine.vector(vector.lower())
        samples = np.interp(times_kept, time, volts)
        try:
            kept_time, kept = decimate((times_kept - t_in) * 1e9, samples / vdd, request["tolerance"])
        except WaveError as error:
            raise MeasureError(f"recording of {name}: {error}") from None
        waves[name] = {"times": kept_time.tolist(), "shares": kept.tolist()}
    initial = {name: float(np.interp(request["begin"], time, engine.vector(vector.lower()))) / vdd
               for name, vector in request["initial"].items()}
    return {"t_in": t_in, "times": [float(x) for x in times], "waves": waves, "initial": initial,
            "window": [(request["begin"] - t_in) * 1e9, (request["stop"] - t_in) * 1e9]}


def run_point(engine, point, fractions):
    fixed, values = alterable(point["deck"])
    if fixed != _state.get("fixed"):
        if _state.get("fixed") is not None:
            engine.command("remcirc")
        _state["fixed"] = None
        engine.load(point["deck"].splitlines())
        _state["fixed"] = fixed
    for command in alter_commands(values):
        engine.command(command)
    if point.get("op"):
        engine.command("op")
    else:
        step, stop, largest = point["tran"]
        started = time_module.process_time()
        engine.command(f"tran {step:.6e} {stop:.6e} 0 {largest:.6e}")
        _state["tran_seconds"] = time_module.process_time() - started
    try:
        results = {}
        for request in point["measure"]:
            results[request["name"]] = _measure(engine, request, point["vdd"], fractions)
        return results
    finally:
        engine.command("destroy all")


def run_job(job):
    """Run every point of one deck. Failed points come back with their error."""
    if _state.get("dead"):
        # the library is unusable after its exit callback, so leave and let the pool replace us
        os._exit(WORKER_DIED)
    if "engine" not in _state:
        _setup(job)
    engine = _state["engine"]
    fractions = job["fractions"]
    results = []
    for point in job["points"]:
        try:
            results.append({"key": point["key"], "result": run_point(engine, point, fractions)})
        except NgspiceDead as error:
            _state["dead"] = True
            results.append({"key": point["key"], "error": str(error), "died": True})
            break
        except (NgspiceError, MeasureError, PointError) as error:
            results.append({"key": point["key"], "error": str(error), "log": engine.tail()})
    return results
