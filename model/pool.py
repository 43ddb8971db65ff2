"""Model runs on a few workers, each in its own folder."""

from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from model import measure, parameters, runner


def sine_sndr(job):
    """Compile and run one parameter set on a coherent sine; return the job with its SNDR."""
    params, folder, signal_bin, count = job["params"], Path(job["folder"]), job["bin"], job["count"]
    executable = runner.compile_model(params, folder)
    frequency = measure.coherent_frequency(signal_bin, count)
    amplitude = job.get("amplitude", 0.39)
    codes, _ = runner.run_model(executable, folder, "sine", mode="sine", frequency=frequency,
                                amplitude=amplitude, phase=0.0, reads=job["first"] + count)
    result = dict(job)
    result.pop("params")
    result["frequency"] = frequency
    result["sndr_db"] = measure.record_sndr(measure.record(codes, job["first"], count), signal_bin, amplitude)
    return result


def run_all(jobs, workers):
    """Run every job on a pool of workers, reporting each in turn; results keep the jobs' order."""
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(sine_sndr, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(futures, start=1):
            results[futures[future]] = future.result()
            result = results[futures[future]]
            print(f"run {done} of {len(jobs)}: {result['label']}, {result['sndr_db']:.2f} dB", flush=True)
    return results


def load_parameters(path):
    params = parameters.load(path)
    print(f"parameters from {path}")
    return params
