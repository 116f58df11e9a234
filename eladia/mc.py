# ----------------------------------------------------------------------
# mc.py   Mismatch samples of the eval bench of one cell
# ----------------------------------------------------------------------

import json
import re
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from . import bench, cells, char, sim
from . import kit as kits
from .build import ROOT

RATE    = Fraction("0.995")    # least share of correct samples
SIGMAS  = 4
SPREAD  = ("swing", "margin")
GLOBAL  = "mc"                 # the kit's section of global process spread
MARK    = "eladia_sample"


class McError(RuntimeError):
    pass


@dataclass
class Sample:
    seed:    int
    figures: dict = field(default_factory=dict)
    reason:  str = ""          # why the run gave no figures

    @property
    def correct(self):
        return not self.reason and self.figures.get("correct") == 1


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def section(corner, global_spread=False):
    """Mismatch section of the corner's process, as signoff draws its samples, or the global one."""
    if not global_spread:
        return f"{corner.process}_mm"
    if corner.process != "tt":
        raise McError(f"--global draws around tt, and {corner.name} is a {corner.process} corner")
    return GLOBAL


def header(corner, global_spread=False):
    try:
        models = kits.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    except kits.KitError as error:
        raise McError(str(error)) from None
    name = section(corner, global_spread)
    try:
        text = models.read_text(errors="replace")
    except OSError:
        raise McError(f"the kit has no {models.name} under libs.tech/combined") from None
    if not re.search(rf"^\.lib\s+{name}\s*$", text, re.M):
        raise McError(f"{models.name} has no section {name}")
    return [f'.lib "{models}" {name}', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def drawn_with(name):
    """The cells of the eval deck up to and including this one, in the deck's order."""
    order = list(cells.LAID_OUT)
    return order[:order.index(name) + 1]


def netlists(name, build):
    found = []
    for other in drawn_with(name):
        found += [path for path in sim.netlists(cells.cell(other), build) if path not in found]
    return found


def sample_deck(cell, corner, paths, global_spread=False):
    # ngspice draws the mismatch of the devices in the order of the deck, so
    # the cells ahead of this one in signoff's eval deck stay in, unmeasured.
    # Without them a seed gives this cell the draws of other devices.
    body, _ = bench.circuit(drawn_with(cell.name))
    lines = [f"* eladia mc {cell.name} at {corner.name}", *header(corner, global_spread),
             *(f'.include "{path.resolve()}"' for path in paths), "", *body, ".end"]
    return "\n".join(lines) + "\n"


def control(cell, seeds):
    # setseed followed by mc_source parses the stored deck again, which draws
    # every mismatch parameter anew from that seed without reading the model
    # files a second time. A seed drawn so gives the figures of the same seed
    # run alone with .option seed, as signoff runs it.
    lines = [f"* eladia mc {cell.name}", ".control", "set num_threads=1"]
    for index, seed in enumerate(seeds):
        lines += ["", f"echo {MARK} = {seed}", f"setseed {seed}",
                  "source sample.sp" if index == 0 else "mc_source",
                  *bench.measures([cell.name]), "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------

def session(deck, folder):
    """Log of one ngspice session, and what went wrong with it as a whole."""
    return char.batch(deck, folder, "mc")


def samples(name, text, seeds, status=""):
    """A Sample per seed from a session's log; a seed with no readable figures fails with its reason."""
    parts, twice = {}, set()
    current = None
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*{MARK}\s*=\s*(\S+)\s*", line)
        if match:
            current = match.group(1)
            if current in parts:
                twice.add(current)
            parts[current] = []
        elif current is not None:
            parts[current].append(line)

    names = bench.figure_names([name])
    found = []
    for seed in seeds:
        key = str(seed)
        if key in twice:
            found.append(Sample(seed, reason="the log marks this seed twice"))
            continue
        if key not in parts:
            found.append(Sample(seed, reason=f"no output for this seed; {status or 'the log ends before it'}"))
            continue
        errors = [line.strip() for line in parts[key] if char.ERROR.search(line)]
        if errors:
            found.append(Sample(seed, reason=f"ngspice reported '{errors[0][:120]}'"))
            continue
        try:
            values = bench.read_figures("\n".join(parts[key]), names)
        except bench.BenchError as error:
            reason = f"{error}; {status}" if status else str(error)
            found.append(Sample(seed, reason=reason))
            continue
        figures = {figure.removeprefix(f"{name}_"): value for figure, value in values.items()}
        if figures["correct"] not in (0, 1):
            found.append(Sample(seed, reason=f"correct reads {figures['correct']:g}, neither 0 nor 1"))
            continue
        found.append(Sample(seed, figures))
    return found


def run_block(job):
    name, corner, global_spread, seeds, paths, folder = job
    cell = cells.cell(name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sample.sp").write_text(sample_deck(cell, corner, paths, global_spread))
    text, status = session(control(cell, seeds), folder)
    return samples(name, text, seeds, status)


def blocks(seeds, count):
    """Seeds in count runs of consecutive seeds, the longer runs first."""
    size, extra = divmod(len(seeds), count)
    found, start = [], 0
    for index in range(count):
        end = start + size + (index < extra)
        found.append(seeds[start:end])
        start = end
    return [block for block in found if block]


def run(name, corner_text, runs, first_seed=1, build=ROOT / "build", workers=None,
        global_spread=False):
    """Samples of seeds first_seed to first_seed + runs - 1, one session per worker."""
    cell = cells.cell(name)
    if name not in cells.LAID_OUT:
        raise McError(f"{name} has no layout; cells.LAID_OUT lists the cells that do")
    corner = sim.corner(corner_text)
    section(corner, global_spread)
    if runs < 1:
        raise McError(f"--runs takes 1 or more, not {runs}")
    if first_seed < 1:
        raise McError(f"--first-seed takes 1 or more, not {first_seed}")
    paths = netlists(name, build)

    seeds = list(range(first_seed, first_seed + runs))
    parts = blocks(seeds, min(len(seeds), workers or char.workers()))
    root = Path(build) / "mc" / name / (f"{corner.name}_{GLOBAL}" if global_spread else corner.name)
    jobs = [(name, corner, global_spread, part, paths, root / f"worker_{index}")
            for index, part in enumerate(parts)]
    with ProcessPoolExecutor(max_workers=len(jobs)) as pool:
        found = [sample for result in pool.map(run_block, jobs) for sample in result]
    return corner, found


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

def spread(values):
    """Mean, sample sigma (n - 1) and mean minus 4 sigma; sigma needs two values."""
    if not values:
        return {"count": 0, "mean": None, "sigma": None, "floor": None}
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values) if len(values) > 1 else None
    floor = mean - SIGMAS * sigma if sigma is not None else None
    return {"count": len(values), "mean": mean, "sigma": sigma, "floor": floor}


def least(found, figure):
    """Sample with the lowest value of a figure, the lower seed on a tie."""
    ran = [sample for sample in found if figure in sample.figures]
    if not ran:
        return None
    return min(ran, key=lambda sample: (sample.figures[figure], sample.seed))


def meets(correct, total):
    return total > 0 and Fraction(correct, total) >= RATE


def summary(name, corner, found, global_spread=False):
    correct = sum(sample.correct for sample in found)
    result = {"cell": name, "corner": corner.name, "section": section(corner, global_spread),
              "seeds": [found[0].seed, found[-1].seed] if found else [],
              "samples": len(found), "correct": correct,
              "rate": correct / len(found) if found else None,
              "rate_limit": float(RATE), "meets_rate": meets(correct, len(found)),
              "figures": {}}
    if "PC" in cells.cell(name).ports:
        for figure in SPREAD:
            values = [sample.figures[figure] for sample in found if figure in sample.figures]
            worst = least(found, figure)
            result["figures"][figure] = spread(values) | {
                "least": worst.figures[figure] if worst else None,
                "least_seed": worst.seed if worst else None}
    result["failing"] = [{"seed": sample.seed, **sample.figures, "reason": sample.reason}
                         for sample in found if not sample.correct]
    result["every"] = [{"seed": sample.seed, **sample.figures, "reason": sample.reason}
                       for sample in found]
    return result


def write(result, build=ROOT / "build"):
    tail = f"_{GLOBAL}" if result["section"] == GLOBAL else ""
    path = Path(build) / "mc" / f"{result['cell']}_{result['corner']}{tail}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")
    return path


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def number(value, form=".4f"):
    return "-" if value is None else format(value, form)


def table(result):
    first, last = result["seeds"]
    verdict = "meets" if result["meets_rate"] else "below"
    lines = [f"{result['cell']} at {result['corner']} ({result['section']}), seeds {first} to {last}",
             f"correct {result['correct']} of {result['samples']}, rate {number(result['rate'])}, "
             f"{verdict} {result['rate_limit']:g}"]
    if result["figures"]:
        rows = [["figure", "mean", "sigma", f"mean-{SIGMAS}sigma", "least", "seed", "samples"]]
        for figure, values in result["figures"].items():
            rows.append([figure, number(values["mean"]), number(values["sigma"], ".5f"),
                         number(values["floor"]), number(values["least"]),
                         str(values["least_seed"] or "-"), str(values["count"])])
        lines += ["", *bench.columns(rows)]
    lines += ["", f"failing samples: {len(result['failing'])}"]
    if result["failing"]:
        kinds = [kind for kind in ("swing", "margin", "correct") if any(kind in row for row in result["failing"])]
        rows = [["seed", *kinds, "reason"]]
        for row in result["failing"]:
            rows.append([str(row["seed"]), *(number(row.get(kind), "g" if kind == "correct" else ".4f")
                                              for kind in kinds), row["reason"] or "-"])
        lines += bench.columns(rows)
    return "\n".join(lines)
