#!/usr/bin/env python3
"""Sizing study of pcd_and2 between drawn pcd_buf chains, schematic and extracted.

Run by hand from the repository root, never in CI:

    python3 benches/and2_study.py --parts search,outputs
    python3 benches/and2_study.py --parts nominal,mismatch,forms --sizes 0.6,1.2,0.3,0.4,0.3,0.15
    python3 benches/and2_study.py --cell build/extracted/pcd_and2.spice
"""

import argparse
import collections
import itertools
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_and2  # noqa: E402
import chain_pcd  # noqa: E402
import chain_study  # noqa: E402
from chain_study import StudyError, table  # noqa: E402

BUFFER = os.path.join("build", "extracted", "pcd_buf.spice")
WORKERS = 6
SHOWN = 15

CORNERS = list(chain_study.CORNERS)
FREQUENCIES = list(chain_study.FREQUENCIES)
MISMATCH = list(chain_study.MISMATCH)
SEEDS = chain_study.SEEDS

# input chain depths (A, B): unequal, once each way round, for the nominal
# runs; equal for the mismatch runs, so that both series devices see the same
# raised 0 at once
ORIENTATIONS = {"a1b2": (1, 2), "a2b1": (2, 1)}
EQUAL = (1, 1)

# measured pcd_buf behind the gate: the nominal chain reaches depth 8, as
# pcd_buf's own, and the mismatch chain depth 3
AFTER = {"nominal": 5, "mismatch": 1, "search": 1}
KEPT = {"nominal": 7, "mismatch": 4}

# the search runs at half the bench's time resolution, which moved the
# levels by under 10 mV and the margins by under 1 mV in a probe at tt 50 MHz
STEPS = {"search": 200, "final": chain_and2.STEPS_PER_CYCLE}

NOMINAL = [(corner, frequency, orientation) for corner in CORNERS
           for frequency in FREQUENCIES for orientation in ORIENTATIONS]
SAMPLED = [(corner, frequency) for corner in MISMATCH for frequency in FREQUENCIES]

GROUPS = ("wpp", "wps", "wnp", "wny", "wpys", "wpyn")
MINIMUM_WIDTH = 0.15

# single fingers that the drawing holds in the 3.78 um row
LIMITS = {"wpp": 1.2, "wps": 1.2, "wnp": 0.5, "wny": 0.8, "wpys": 1.2, "wpyn": 1.2}
LOGIC_GRID = {
    "wpp": (0.3, 0.45, 0.6, 0.9, 1.2),
    "wps": (0.6, 0.8, 1.0, 1.2),
    "wnp": (0.15, 0.3, 0.5),
}
OUTPUT_GRID = {
    "wny": (0.3, 0.4, 0.6, 0.8),
    "wpys": (0.15, 0.3, 0.5),
    "wpyn": (0.15, 0.3),
}
DRAWN = (1.2, 1.2, 0.15, 0.6, 0.15, 0.15)

CELL = """\
.subckt pcd_and2 A A_N B B_N CLK CLKB Y Y_N VDD VSS
xmpa P A CLKB VDD sg13_lv_pmos w={wpp}u l=0.13u
xmpb P B CLKB VDD sg13_lv_pmos w={wpp}u l=0.13u
xmnp P P_N CLKB VSS sg13_lv_nmos w={wnp}u l=0.13u
xmpan MID_P A_N CLKB VDD sg13_lv_pmos w={wps}u l=0.13u
xmpbn P_N B_N MID_P VDD sg13_lv_pmos w={wps}u l=0.13u
xmnpn P_N P CLKB VSS sg13_lv_nmos w={wnp}u l=0.13u
xmny Y P CLK VSS sg13_lv_nmos w={wny}u l=0.13u
xmnyn Y_N P_N CLK VSS sg13_lv_nmos w={wny}u l=0.13u
{outputs}.ends
"""

# output pMOS: the transmission-gate form of the library, and the paper's
# form with a cross-coupled pMOS pair
OUTPUTS = {
    "tgate": """\
xmpya MID_Y A_N CLK VDD sg13_lv_pmos w={wpys}u l=0.13u
xmpyb Y B_N MID_Y VDD sg13_lv_pmos w={wpys}u l=0.13u
xmpyna Y_N A CLK VDD sg13_lv_pmos w={wpyn}u l=0.13u
xmpynb Y_N B CLK VDD sg13_lv_pmos w={wpyn}u l=0.13u
""",
    "paper": """\
xmpy Y Y_N CLK VDD sg13_lv_pmos w={wpyn}u l=0.13u
xmpyn Y_N Y CLK VDD sg13_lv_pmos w={wpyn}u l=0.13u
""",
}
PAPER_CORNER = chain_study.SLOW

PORTS = ["A", "A_N", "B", "B_N", "CLK", "CLKB", "Y", "Y_N", "VDD", "VSS"]

Job = collections.namedtuple("Job", "cell corner frequency seed depths after steps")


def check_sizes(sizes):
    chain_study.check_sizes(sizes, GROUPS, LIMITS)


def parse_sizes(text):
    return chain_study.parse_sizes(text, GROUPS, LIMITS)


def schematic_cell(form, sizes):
    check_sizes(sizes)
    widths = {group: f"{width:g}" for group, width in zip(GROUPS, sizes)}
    return CELL.format(outputs=OUTPUTS[form].format(**widths), **widths)


def read_cell(path, name="pcd_and2", ports=PORTS):
    return chain_study.read_cell(path, name, ports) + "\n"


class Runner(chain_study.Runner):
    most = WORKERS

    def __init__(self, workers, buffer, prefix):
        super().__init__(workers, prefix=prefix)
        self.buffer = buffer

    def run_one(self, folder, job):
        bench = chain_and2.deck(*job.depths, job.after, steps=job.steps)
        deck = chain_study.study_deck(bench, job.cell + self.buffer, job.corner,
                                      chain_study.FREQUENCIES[job.frequency], job.seed)
        label = f"{job.corner} {job.frequency} depths {job.depths} seed {job.seed}"
        try:
            chain_study.run_ngspice(folder, deck, self.environment, chain_and2.RAW_NAME)
            result = chain_and2.levels(chain_pcd.read_raw(os.path.join(folder, chain_and2.RAW_NAME)))
        except (StudyError, chain_pcd.LevelError) as error:
            raise StudyError(f"{label}: {error}")
        result["summary"] = chain_and2.summary(result)
        return result


def worst(results):
    """Least margin, greatest high0, least depth and most misses over a set's conditions."""
    figures = [result["summary"] for result in results]
    return {
        "margin": min(figure["margin"] for figure in figures),
        "high0": max(figure["high0"] for figure in figures),
        "depth": min(figure["depth"] for figure in figures),
        "misses": max(figure["misses"] for figure in figures),
        "winner": min(figure["winner"] for figure in figures),
        "return1_gate": max(figure["return1_gate"] for figure in figures),
    }


def merit(results):
    """Sort key, smaller is better: greater worst margin, then lower greatest high0."""
    found = worst(results)
    return (-found["margin"], found["high0"])


def weakest(conditions, results):
    pairs = list(zip(conditions, results))
    condition, result = min(pairs, key=lambda pair: pair[1]["summary"]["margin"])
    (a0, b0), (a1, b1) = result["summary"]["transition"]
    return f"{' '.join(condition)} {a0}{b0} to {a1}{b1}"


def choose(ranked, kept):
    """The first ranked set that keeps the data to depth kept - 1 with no miss at
    every condition, or else the one that keeps it deepest, the earlier on a tie."""
    if not ranked:
        raise StudyError("no size set to choose from")
    for sizes, results in ranked:
        found = worst(results)
        if found["depth"] >= kept and found["misses"] == 0:
            return sizes
    return max(enumerate(ranked), key=lambda item: (worst(item[1][1])["depth"], -item[0]))[1][0]


def grouped(results, width):
    return [results[index:index + width] for index in range(0, len(results), width)]


def size_label(sizes):
    return ", ".join(f"{group} = {width:g}" for group, width in zip(GROUPS, sizes))


def ranking_table(ranked, conditions):
    header = list(GROUPS) + ["margin", "winner", "misses", "depth", "high0", "return1_gate", "weakest"]
    rows = []
    for sizes, results in ranked:
        found = worst(results)
        rows.append([f"{width:g}" for width in sizes]
                    + [f"{found['margin']:.3f}", f"{found['winner']:.3f}", str(found["misses"]),
                       str(found["depth"]), f"{found['high0']:.3f}", f"{found['return1_gate']:.3f}",
                       weakest(conditions, results)])
    return table(header, rows)


def condition_table(labelled, labels=("corner", "clk", "inputs", "seed")):
    """One row a run: the gate's margin and decisions, the output levels and the return to zero."""
    header = list(labels) + ["margin", "transition", "winner", "misses",
              "high0", "high0_gate", "low1", "return1_gate", "return1", "depth"]
    rows = []
    for label, result in labelled:
        figure = result["summary"]
        (a0, b0), (a1, b1) = figure["transition"]
        rows.append(list(label) + [f"{figure['margin']:.3f}", f"{a0}{b0} to {a1}{b1}",
                                   f"{figure['winner']:.3f}", str(figure["misses"]),
                                   f"{figure['high0']:.3f}", f"{figure['high0_gate']:.3f}",
                                   f"{figure['low1']:.3f}", f"{figure['return1_gate']:.3f}",
                                   f"{figure['return1']:.3f}", str(figure["depth"])])
    return table(header, rows)


def pairs_table(labelled):
    """Every pair's high0, low1 and return1 with its depth, one block a run."""
    blocks = []
    for label, result in labelled:
        header = ["pair", "depth", "high0", "peak0", "low1", "return1", "return0"]
        rows = [[name, str(depth), f"{level['high0']:.3f}", f"{level['peak0']:.3f}",
                 f"{level['low1']:.3f}", f"{level['return1']:.3f}", f"{level['return0']:.3f}"]
                for name, depth, level in result["pairs"]]
        blocks.append(" ".join(label) + "\n\n" + table(header, rows))
    return "\n\n".join(blocks)


def mismatch_summary(samples, kept):
    figures = [result["summary"] for _, result in samples]
    lost = sum(figure["depth"] < kept for figure in figures)
    missed = sum(figure["misses"] > 0 for figure in figures)
    worst_seed, worst_result = min(samples, key=lambda sample: sample[1]["summary"]["margin"])
    return {"lost": lost, "missed": missed, "margin": worst_result["summary"]["margin"],
            "seed": worst_seed, "high0": max(figure["high0"] for figure in figures),
            "return1": max(figure["return1"] for figure in figures)}


class Study(chain_study.Study):

    def search(self, base):
        """The p-logic widths ranked on the short chain at every nominal condition."""
        sets = [tuple(values) + base[3:] for values in itertools.product(*LOGIC_GRID.values())]
        return self.rank("search", "p-logic widths", sets)

    def outputs(self, base):
        """The output widths on the best p-logic set, on the nominal chain."""
        sets = [base[:3] + tuple(values) for values in itertools.product(*OUTPUT_GRID.values())]
        return self.rank("outputs", "output widths", sets, after=AFTER["nominal"])

    def rank(self, name, what, sets, after=AFTER["search"]):
        jobs = [Job(schematic_cell("tgate", sizes), corner, frequency, None,
                    ORIENTATIONS[orientation], after, STEPS["search"])
                for sizes in sets for corner, frequency, orientation in NOMINAL]
        results, note = self.timed(name, jobs)
        ranked = sorted(zip(sets, grouped(results, len(NOMINAL))), key=lambda item: merit(item[1]))
        deepest = max(ORIENTATIONS["a1b2"]) + 1 + after
        kept = min(KEPT["nominal"], deepest + 1)
        chosen = choose(ranked, kept)
        title = (f"Search of the {what}, tgate form, worst of {len(NOMINAL)} nominal conditions "
                 f"(every corner, clock and input order), best {SHOWN} of {len(sets)} sets, "
                 f"chain to depth {deepest} at {STEPS['search']} "
                 f"points a cycle; chosen: {size_label(chosen)}")
        extra = "Every set\n\n" + ranking_table(ranked, NOMINAL)
        self.emit(name, title, ranking_table(ranked[:SHOWN], NOMINAL), note, extra)
        return chosen

    def nominal(self, cell, label):
        jobs = [Job(cell, corner, frequency, None, ORIENTATIONS[orientation], AFTER["nominal"],
                    STEPS["final"]) for corner, frequency, orientation in NOMINAL]
        results, note = self.timed("nominal", jobs)
        labelled = [(condition + ("",), result) for condition, result in zip(NOMINAL, results)]
        found = worst(results)
        title = (f"Nominal, {label}, chain to depth 8 and a load, worst margin "
                 f"{found['margin']:.3f} V, least depth {found['depth']}, "
                 f"{sum(result['summary']['misses'] for result in results)} decision misses")
        self.emit("nominal", title, condition_table(labelled), note, pairs_table(labelled))

    def mismatch(self, cell, label):
        jobs = [Job(cell, corner, frequency, seed, EQUAL, AFTER["mismatch"], STEPS["final"])
                for corner, frequency in SAMPLED for seed in SEEDS]
        results, note = self.timed("mismatch", jobs)
        count = len(SEEDS)
        rows, blocks = [], []
        for index, condition in enumerate(SAMPLED):
            samples = list(zip(SEEDS, results[index * count:(index + 1) * count]))
            found = mismatch_summary(samples, KEPT["mismatch"])
            rows.append(list(condition) + [str(count), str(found["lost"]), str(found["missed"]),
                                           f"{found['margin']:.3f}", str(found["seed"]),
                                           f"{found['high0']:.3f}", f"{found['return1']:.3f}"])
            blocks.append(condition_table([(condition + ("a1b1", str(seed)), result)
                                           for seed, result in samples]))
        header = ["corner", "clk", "samples", "lost", "decision misses", "least margin",
                  "its seed", "high0", "return1"]
        title = (f"Mismatch, {label}, both inputs through one pcd_buf, chain to depth 3 and a load, "
                 f"seeds {SEEDS[0]} to {SEEDS[-1]} (lost: the data is lost within 3 cells)")
        self.emit("mismatch", title, table(header, rows), note, "\n\n".join(blocks))

    def forms(self, sizes):
        conditions = [condition for condition in NOMINAL if condition[0] == PAPER_CORNER]
        keys = [(form, condition) for form in OUTPUTS for condition in conditions]
        jobs = [Job(schematic_cell(form, sizes), corner, frequency, None, ORIENTATIONS[orientation],
                    AFTER["nominal"], STEPS["final"]) for form, (corner, frequency, orientation) in keys]
        results, note = self.timed("forms", jobs)
        labelled = [((form,) + condition, result) for (form, condition), result in zip(keys, results)]
        title = (f"Both output forms at {PAPER_CORNER}, {size_label(sizes)} (the paper form's "
                 "cross-coupled pMOS take wpyn)")
        self.emit("forms", title, condition_table(labelled, ("form", "corner", "clk", "inputs")), note)


PARTS = ("search", "outputs", "nominal", "mismatch", "forms")
CELL_PARTS = ("nominal", "mismatch")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parts", help=f"comma-separated, from {', '.join(PARTS)}; all by default, "
                                        f"{' and '.join(CELL_PARTS)} with --cell")
    parser.add_argument("--sizes", help=f"{','.join(GROUPS)} in um, the start of the search "
                                        "and the set of the other parts")
    parser.add_argument("--cell", help="netlist file whose pcd_and2 subcircuit runs the nominal and mismatch parts")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1))
    options = parser.parse_args(arguments)

    try:
        parts = chain_study.chosen_parts(options, PARTS, CELL_PARTS)
        sizes = parse_sizes(options.sizes) if options.sizes else DRAWN
        cell = read_cell(options.cell) if options.cell else None
        buffer = read_cell(BUFFER, "pcd_buf", chain_study.PORTS)
        prefix = "and2_cell_" if options.cell else "and2_"
        lock = chain_study.hold_folders(prefix)
        study = Study(Runner(options.workers, buffer, prefix), prefix)

        if "search" in parts:
            sizes = study.search(sizes)
        if "outputs" in parts:
            sizes = study.outputs(sizes)

        if cell is None:
            cell = schematic_cell("tgate", sizes)
            label = f"tgate form, {size_label(sizes)}"
        else:
            label = f"pcd_and2 from {options.cell}"
        if "nominal" in parts:
            study.nominal(cell, label)
        if "mismatch" in parts:
            study.mismatch(cell, label)
        if "forms" in parts:
            study.forms(sizes)
        lock.close()
    except (StudyError, chain_pcd.LevelError) as error:
        print(f"and2_study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
