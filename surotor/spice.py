import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor

from surotor import measure


class SpiceError(Exception):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# klu cuts a lane run by a fifth against the sparse solver, most of it in factoring the channel's ladder.
# It stopped on a too-small step at an esd diode's inner node at its default pivot threshold, and in a
# free-running ring deck at ss and -40 C at 0.1 too, so a run that stops so under klu is run again on sparse.
KLU = "option klu pivrel=0.1"
SPARSE = "option sparse"


def run(env, name, netlist, analysis, vectors, includes=(), klu=False, usage=False):
    """Run one deck in the run folder, write the vectors at the simulator's own time points and read them back.

    The deck includes the run's header and cell netlist, then the files in includes, so that levels above
    the leaves can be added around the cells that signoff supplies. Every run takes one thread. With klu,
    a run that stops on a too-small time step is run again with the sparse solver, its first log kept as
    NAME.klu.log. With usage, the simulator's counts and times (`rusage all`) follow the analysis in NAME.log.
    """
    saved = sorted(set(re.findall(r"[vi]\([^()]*\)", " ".join(vectors.values()))))
    data = env["dir"] / f"{name}.txt"
    deck = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"

    def attempt(solver):
        if data.exists():
            data.unlink()
        lines = [
            f"surotor bench: {name}",
            f".include {env['header']}",
            f".include {env['netlist']}",
            *[f".include {path}" for path in includes],
            *netlist,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            solver,
            f"save {' '.join(saved)}",
            analysis,
            *(["rusage all"] if usage else []),
            *[f"let {alias} = {expression}" for alias, expression in vectors.items()],
            f"wrdata {data} {' '.join(vectors)}",
            ".endc",
            ".end",
        ]
        deck.write_text("\n".join(lines) + "\n")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        failed = result.returncode != 0 or "Error" in text or "error:" in text.lower() and "no error" not in text.lower()
        return failed, "Timestep too small" in text, result.returncode

    failed, stuck, code = attempt(KLU if klu else SPARSE)
    if failed and stuck and klu:
        log.replace(env["dir"] / f"{name}.klu.log")
        failed, _, code = attempt(SPARSE)
    if failed:
        raise SpiceError(f"ngspice failed on {name} (exit {code}); see {log}")
    return measure.read_wrdata(data, ["time", *vectors])


def side_by_side(calls, workers=None):
    """Results of (function, arguments) pairs, run in threads that each wait on their own ngspice."""
    with ThreadPoolExecutor(max_workers=workers or len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]
