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


def run(env, name, netlist, analysis, vectors, includes=()):
    """Run one deck in the run folder, write the vectors at the simulator's own time points and read them back.

    The deck includes the run's header and cell netlist, then the files in includes, so that levels above
    the leaves can be added around the cells that signoff supplies. Every run takes one thread.
    """
    saved = sorted(set(re.findall(r"[vi]\([^()]*\)", " ".join(vectors.values()))))
    data = env["dir"] / f"{name}.txt"
    deck = env["dir"] / f"{name}.sp"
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
        # klu cuts a lane run by a fifth against the default solver; at its default pivot threshold
        # it stopped on a too-small step at an esd diode's inner node, which 0.1 cures
        "option klu pivrel=0.1",
        f"save {' '.join(saved)}",
        analysis,
        *[f"let {alias} = {expression}" for alias, expression in vectors.items()],
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    deck.write_text("\n".join(lines) + "\n")

    log = env["dir"] / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=env["dir"], stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in text or "error:" in text.lower() and "no error" not in text.lower():
        raise SpiceError(f"ngspice failed on {name} (exit {result.returncode}); see {log}")
    return measure.read_wrdata(data, ["time", *vectors])


def side_by_side(calls, workers=None):
    """Results of (function, arguments) pairs, run in threads that each wait on their own ngspice."""
    with ThreadPoolExecutor(max_workers=workers or len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]
