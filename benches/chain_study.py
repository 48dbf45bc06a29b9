#!/usr/bin/env python3
"""Schematic-level study of pcd_buf on the chain benches.

Run by hand from the repository root, never in CI:

    python3 benches/chain_study.py
    python3 benches/chain_study.py --parts search
    python3 benches/chain_study.py --parts nominal,mismatch --sizes 1.2,0.5,0.95,0.5
    python3 benches/chain_study.py --cell build/extracted/pcd_buf.spice
"""

import argparse
import collections
import fcntl
import itertools
import os
import re
import shutil
import subprocess
import sys
import threading
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_pcd  # noqa: E402

BENCHES = {
    "nominal": os.path.join("benches", "chain_pcd.sp"),
    "mismatch": os.path.join("benches", "chain_pcd4.sp"),
}
STUDY = os.path.join("build", "study")
KIT = "ihp-sg13g2"
WORKERS = 4
SHOWN = 15

Corner = collections.namedtuple("Corner", "library vdd temp")
CORNERS = {
    "tt_1p20V_25C": Corner("mos_tt", 1.2, 25),
    "ss_1p08V_125C": Corner("mos_ss", 1.08, 125),
    "fs_1p20V_25C": Corner("mos_fs", 1.2, 25),
    "fs_1p08V_125C": Corner("mos_fs", 1.08, 125),
    "sf_1p20V_25C": Corner("mos_sf", 1.2, 25),
    "sf_1p08V_125C": Corner("mos_sf", 1.08, 125),
}
MISMATCH = {"tt_1p20V_25C": "mos_tt_mismatch", "ss_1p08V_125C": "mos_ss_mismatch"}
SLOW = "ss_1p08V_125C"
FREQUENCIES = {"1MHz": 1e6, "5MHz": 5e6, "50MHz": 50e6, "200MHz": 200e6}
ENERGY_FREQUENCY = "50MHz"
SEEDS = tuple(range(1, 31))

NOMINAL = [(corner, frequency) for corner in CORNERS for frequency in FREQUENCIES]
SAMPLED = [(corner, frequency) for corner in MISMATCH for frequency in FREQUENCIES]

GROUPS = ("wpa", "wnp", "wny", "wpy")
MINIMUM_WIDTH = 0.15

# single fingers that the drawing holds in the 3.78 um row; MPY and MPYN
# are held to 0.5 um because wider ones raised the 0 rail in every case
LIMITS = {"wpa": 1.2, "wnp": 0.5, "wny": 0.95, "wpy": 0.5}
GRID = {
    "wpa": (0.8, 1.0, 1.2),
    "wnp": (0.3, 0.4, 0.5),
    "wny": (0.4, 0.5, 0.65, 0.8),
    "wpy": (0.15, 0.2, 0.3),
}
CANDIDATES = list(itertools.product(*(GRID[group] for group in GROUPS)))
DRAWN = (1.2, 0.3, 0.4, 0.15)

# the best sets of the slow-corner ranking are run at every nominal corner,
# because the skew corners at 125 C are not in the ranking
SCREENED = 12

# gates of MPY and MPYN
FORMS = {"fig6a": ("Y_N", "Y"), "tgate": ("A_N", "A")}

CELL = """\
.subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS
xmpa P A CLKB VDD sg13_lv_pmos w={wpa}u l=0.13u
xmpan P_N A_N CLKB VDD sg13_lv_pmos w={wpa}u l=0.13u
xmnp P P_N CLKB VSS sg13_lv_nmos w={wnp}u l=0.13u
xmnpn P_N P CLKB VSS sg13_lv_nmos w={wnp}u l=0.13u
xmny Y P CLK VSS sg13_lv_nmos w={wny}u l=0.13u
xmnyn Y_N P_N CLK VSS sg13_lv_nmos w={wny}u l=0.13u
xmpy Y {gate} CLK VDD sg13_lv_pmos w={wpy}u l=0.13u
xmpyn Y_N {gate_n} CLK VDD sg13_lv_pmos w={wpy}u l=0.13u
.ends
"""

PORTS = ["A", "A_N", "CLK", "CLKB", "Y", "Y_N", "VDD", "VSS"]

Job = collections.namedtuple("Job", "cell corner frequency seed bench")


class StudyError(Exception):
    pass


def check_sizes(sizes, groups=GROUPS, limits=LIMITS):
    if len(sizes) != len(groups):
        raise StudyError(f"{len(groups)} widths expected, {len(sizes)} given")
    for group, width in zip(groups, sizes):
        if not MINIMUM_WIDTH <= width <= limits[group]:
            raise StudyError(f"{group} = {width:g} um is outside {MINIMUM_WIDTH:g} to "
                             f"{limits[group]:g} um")


def parse_sizes(text, groups=GROUPS, limits=LIMITS):
    try:
        sizes = tuple(float(width) for width in text.split(","))
    except ValueError:
        raise StudyError(f"cannot read widths from '{text}'")
    check_sizes(sizes, groups, limits)
    return sizes


def schematic_cell(form, sizes):
    check_sizes(sizes)
    gate, gate_n = FORMS[form]
    widths = {group: f"{width:g}" for group, width in zip(GROUPS, sizes)}
    return CELL.format(gate=gate, gate_n=gate_n, **widths)


def read_cell(path, name="pcd_buf", ports=PORTS):
    """The named subcircuit of a netlist file, such as the one signoff extract writes."""
    if not os.path.isfile(path):
        raise StudyError(f"no netlist {path}")
    with open(path) as handle:
        text = handle.read()
    # a long port list goes on in continuation lines
    text = re.sub(r"\n\+\s*", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise StudyError(f"{path} holds no .subckt {name} ... .ends")
    listed = found.group(1).split()
    if [port.upper() for port in listed] != ports:
        raise StudyError(f"{name} in {path} has ports {' '.join(listed)}, not {' '.join(ports)}")
    return found.group(0)


def study_deck(bench, cell, corner, frequency, seed=None):
    """The bench around one pcd_buf subcircuit, at one corner, clock and mismatch seed."""
    title, _, body = bench.partition("\n")
    body, count = re.subn(r"(?m)^\.param freq=\S+$", f".param freq={frequency:g}", body)
    if count != 1:
        raise StudyError("a chain bench must hold exactly one '.param freq=' line")

    # ngspice -b runs the deck's .tran a second time after the control block
    # unless that block quits, which would double every run
    body, count = re.subn(r"(?mi)^\.endc\b", "quit\n.endc", body)
    if count != 1:
        raise StudyError("a chain bench must hold exactly one .control block")
    if corner not in CORNERS:
        raise StudyError(f"no corner {corner}")

    settings = CORNERS[corner]
    library = settings.library
    if seed is not None:
        if corner not in MISMATCH:
            raise StudyError(f"mismatch runs at {', '.join(MISMATCH)} only, not at {corner}")
        if not isinstance(seed, int) or seed < 1:
            raise StudyError(f"seed {seed} is not a positive integer")
        library = MISMATCH[corner]

    # ngspice reads the seed before it evaluates agauss, so every device of a
    # run draws the same values whenever the seed repeats
    head = [title, f".lib cornerMOSlv.lib {library}", f".temp {settings.temp}",
            f".param vdd={settings.vdd}"]
    if seed is not None:
        head.append(f".option seed={seed}")
    head.append(cell.rstrip("\n"))
    return "\n".join(head) + "\n" + body


def kit_spiceinit(root, kit=KIT):
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = os.path.join(root, kit, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise StudyError(f"the kit's .spiceinit is missing at {path}")
    return path


def run_ngspice(folder, deck, environment, raw_name=chain_pcd.RAW_NAME):
    """Runs one deck in folder and returns its log; any ngspice error fails."""
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    raw = os.path.join(folder, raw_name)
    if os.path.exists(raw):
        os.remove(raw)
    with open(os.path.join(folder, "chain.sp"), "w") as handle:
        handle.write(deck)

    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    with open(log_path) as log:
        text = log.read()
    if status != 0 or re.search(r"(?im)^\s*error", text) or "failed" in text.lower():
        tail = "\n".join(text.splitlines()[-15:])
        raise StudyError(f"ngspice failed in {folder}:\n{tail}")
    return text


class Runner:
    most = WORKERS

    def __init__(self, workers=WORKERS, root=None, kit=KIT, prefix=""):
        if not 1 <= workers <= self.most:
            raise StudyError(f"1 to {self.most} workers, not {workers}")
        self.workers = workers
        self.prefix = prefix
        self.spiceinit = kit_spiceinit(root if root is not None else os.environ.get("PDK_ROOT"), kit)
        self.environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
        self.benches = {}
        for name, path in BENCHES.items():
            if not os.path.isfile(path):
                raise StudyError(f"{path} not found, run from the repository root")
            with open(path) as handle:
                self.benches[name] = handle.read()

    def run_one(self, folder, job):
        deck = study_deck(self.benches[job.bench], job.cell, job.corner,
                          FREQUENCIES[job.frequency], job.seed)
        try:
            run_ngspice(folder, deck, self.environment)
            vectors = chain_pcd.read_raw(os.path.join(folder, chain_pcd.RAW_NAME))
            levels, vdd = chain_pcd.stage_levels(vectors)
            energy = chain_pcd.clock_energy(vectors)
        except (StudyError, chain_pcd.LevelError) as error:
            label = f"{job.bench} {job.corner} {job.frequency} seed {job.seed}"
            raise StudyError(f"{label}: {error}")
        return {"levels": levels, "vdd": vdd, "energy": energy}

    def run(self, name, jobs):
        """Results in job order, and the wall time. Job i runs in worker i mod workers."""
        results = [None] * len(jobs)
        failures = []
        done = [0]
        lock = threading.Lock()
        start = time.monotonic()

        def work(worker):
            folder = os.path.join(STUDY, f"{self.prefix}worker_{worker}")
            os.makedirs(folder, exist_ok=True)
            shutil.copy(self.spiceinit, os.path.join(folder, ".spiceinit"))
            for index in range(worker, len(jobs), self.workers):
                if failures:
                    return
                try:
                    results[index] = self.run_one(folder, jobs[index])
                except Exception as error:
                    failures.append(f"{type(error).__name__}: {error}")
                    return
                with lock:
                    done[0] += 1
                    if done[0] % 25 == 0:
                        print(f"{name}: {done[0]} of {len(jobs)} runs", file=sys.stderr, flush=True)

        threads = [threading.Thread(target=work, args=(worker,)) for worker in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise StudyError(failures[0])
        if any(found is None for found in results):
            raise StudyError(f"{name}: a worker stopped before its last run")
        return results, time.monotonic() - start


def depth(result, zero="high0"):
    return chain_pcd.failing_depth(result["levels"], result["vdd"], zero)


def lost(result):
    return depth(result) <= len(result["levels"])


def worst(results):
    """Least depth, greatest high0 after 4 and 8 stages, least low1 after 8 stages."""
    return (min(depth(result) for result in results),
            max(result["levels"][3]["high0"] for result in results),
            max(result["levels"][7]["high0"] for result in results),
            min(result["levels"][7]["low1"] for result in results))


def merit(results):
    """Sort key, smaller is better: deeper failure, then lower high0 after 4, then after 8 stages."""
    least, high0_4, high0_8, _ = worst(results)
    return (-least, high0_4, high0_8)


def choose(candidates, grouped):
    """The ranked set with the greatest least depth over its conditions, the earlier one on a tie,
    and a row for each set: rank, sizes, least depth, greatest high0 after 4 stages, weakest condition."""
    rows = []
    for rank, (sizes, group) in enumerate(zip(candidates, grouped), start=1):
        least = min(depth(result) for result in group)
        weakest = min(zip(NOMINAL, group), key=lambda item: (depth(item[1]), -item[1]["levels"][3]["high0"]))
        high0_4 = max(result["levels"][3]["high0"] for result in group)
        rows.append((rank, sizes, least, high0_4, " ".join(weakest[0])))
    if not rows:
        raise StudyError("no size set to choose from")
    return max(rows, key=lambda row: (row[2], -row[0]))[1], rows


def sample_summary(samples):
    """Lost count, worst high0 and least low1 per stage, and the seed of the worst last stage."""
    stages = len(samples[0][1]["levels"])
    high0 = [max(result["levels"][stage]["high0"] for _, result in samples)
             for stage in range(stages)]
    low1 = [min(result["levels"][stage]["low1"] for _, result in samples)
            for stage in range(stages)]
    worst_seed = max(samples, key=lambda sample: sample[1]["levels"][-1]["high0"])[0]
    return {"lost": sum(lost(result) for _, result in samples), "high0": high0,
            "low1": low1, "seed": worst_seed}


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def size_label(sizes):
    return ", ".join(f"{group} = {width:g}" for group, width in zip(GROUPS, sizes))


def femto(energy):
    return f"{energy * 1e15:.2f}"


def levels_table(labelled):
    """Every level of every stage; labelled holds (label columns, result) pairs."""
    stages = max(len(result["levels"]) for _, result in labelled)
    width = len(labelled[0][0])
    header = ["corner", "clk", "seed"][:width] + ["level"] \
        + [str(stage) for stage in range(1, stages + 1)] + ["depth"]
    rows = []
    for label, result in labelled:
        for name in ("high0", "peak0", "low1"):
            least = "" if name == "low1" else str(depth(result, name))
            rows.append(list(label) + [name]
                        + [f"{level[name]:.3f}" for level in result["levels"]] + [least])
    return table(header, rows)


def forms_table(found):
    measures = ["depth", "high0_4", "high0_8", "low1_8", "fJ"]
    header = ["corner", "clk"] + [f"{form} {measure}" for form in FORMS for measure in measures]
    rows = []
    for condition in NOMINAL:
        row = list(condition)
        for form in FORMS:
            result = found[form, condition]
            levels = result["levels"]
            row += [str(depth(result)), f"{levels[3]['high0']:.3f}", f"{levels[7]['high0']:.3f}",
                    f"{levels[7]['low1']:.3f}", femto(result["energy"])]
        rows.append(row)
    return table(header, rows)


def nominal_table(labelled):
    stages = len(labelled[0][1]["levels"])
    header = ["corner", "clk"] + [f"high0_{stage}" for stage in range(1, stages + 1)] \
        + ["low1", "depth", "peak depth", "fJ"]
    rows = []
    for condition, result in labelled:
        levels = result["levels"]
        rows.append(list(condition) + [f"{level['high0']:.3f}" for level in levels]
                    + [f"{min(level['low1'] for level in levels):.3f}", str(depth(result)),
                       str(depth(result, "peak0")), femto(result["energy"])])
    return table(header, rows)


def search_table(ranked):
    header = list(GROUPS) + ["depth", "high0_4", "high0_8", "low1_8", "fJ"]
    rows = []
    for sizes, results in ranked:
        least, high0_4, high0_8, low1_8 = worst(results)
        energy = results[list(FREQUENCIES).index(ENERGY_FREQUENCY)]["energy"]
        rows.append([f"{width:g}" for width in sizes]
                    + [str(least), f"{high0_4:.3f}", f"{high0_8:.3f}", f"{low1_8:.3f}", femto(energy)])
    return table(header, rows)


def mismatch_table(summaries):
    stages = len(summaries[0][1]["high0"])
    header = ["corner", "clk", "samples", "lost"] \
        + [f"high0_{stage}" for stage in range(1, stages + 1)] + [f"low1_{stages}", "worst seed"]
    rows = []
    for condition, summary in summaries:
        rows.append(list(condition) + [str(len(SEEDS)), str(summary["lost"])]
                    + [f"{value:.3f}" for value in summary["high0"]]
                    + [f"{summary['low1'][-1]:.3f}", str(summary["seed"])])
    return table(header, rows)


class Study:
    def __init__(self, runner, prefix):
        self.runner = runner
        self.prefix = prefix

    def timed(self, name, jobs):
        results, seconds = self.runner.run(name, jobs)
        minutes, rest = divmod(round(seconds), 60)
        note = (f"{name}: {len(jobs)} runs on {self.runner.workers} workers, "
                f"wall time {minutes} min {rest} s")
        return results, note

    def emit(self, name, title, text, note, extra=""):
        os.makedirs(STUDY, exist_ok=True)
        path = os.path.join(STUDY, f"{self.prefix}{name}.rst")
        with open(path, "w") as handle:
            handle.write(f"{title}\n\n{text}\n\n{note}\n")
            if extra:
                handle.write("\n" + extra + "\n")
        print(f"{title}\n\n{text}\n\n{note}\nwritten to {path}\n", flush=True)

    def forms(self, sizes):
        cells = {form: schematic_cell(form, sizes) for form in FORMS}
        keys = [(form, condition) for form in FORMS for condition in NOMINAL]
        jobs = [Job(cells[form], corner, frequency, None, "nominal")
                for form, (corner, frequency) in keys]
        results, note = self.timed("forms", jobs)
        found = dict(zip(keys, results))
        extra = "\n\n".join(
            f"{form}\n\n" + levels_table([(condition, found[form, condition]) for condition in NOMINAL])
            for form in FORMS)
        title = (f"Both forms, 8-stage chain, {size_label(sizes)} "
                 "(fJ: net clock energy per cycle of the 9-cell chain)")
        self.emit("forms", title, forms_table(found), note, extra)

    def search(self):
        jobs = [Job(schematic_cell("tgate", sizes), SLOW, frequency, None, "nominal")
                for sizes in CANDIDATES for frequency in FREQUENCIES]
        results, note = self.timed("search", jobs)
        width = len(FREQUENCIES)
        grouped = [results[index:index + width] for index in range(0, len(results), width)]
        ranked = sorted(zip(CANDIDATES, grouped), key=lambda item: merit(item[1]))

        extra = "Every size set\n\n" + search_table(ranked) + "\n\n" + "\n\n".join(
            size_label(sizes) + "\n\n"
            + levels_table([((SLOW, frequency), result) for frequency, result in zip(FREQUENCIES, group)])
            for sizes, group in ranked)
        title = (f"Width search, tgate form, {SLOW}, worst of {', '.join(FREQUENCIES)}, "
                 f"best {SHOWN} of {len(CANDIDATES)} size sets (fJ: net clock energy per cycle "
                 f"of the 9-cell chain at {ENERGY_FREQUENCY})")
        self.emit("search", title, search_table(ranked[:SHOWN]), note, extra)
        return self.screen([sizes for sizes, _ in ranked[:SCREENED]])

    def screen(self, candidates):
        """The first of the ranked sets that keeps the most stages at every nominal condition."""
        jobs = [Job(schematic_cell("tgate", sizes), corner, frequency, None, "nominal")
                for sizes in candidates for corner, frequency in NOMINAL]
        results, note = self.timed("screen", jobs)
        width = len(NOMINAL)
        grouped = [results[index:index + width] for index in range(0, len(results), width)]
        chosen, rows = choose(candidates, grouped)
        header = ["rank"] + list(GROUPS) + ["depth", "high0_4", "weakest condition"]
        text = table(header, [[str(rank)] + [f"{width:g}" for width in sizes]
                              + [str(least), f"{high0_4:.3f}", weakest]
                              for rank, sizes, least, high0_4, weakest in rows])
        title = (f"Screen of the best {len(candidates)} size sets at every nominal condition, "
                 f"worst over {len(NOMINAL)} conditions; chosen: {size_label(chosen)}")
        self.emit("screen", title, text, note)
        return chosen

    def nominal(self, cell, label):
        jobs = [Job(cell, corner, frequency, None, "nominal") for corner, frequency in NOMINAL]
        results, note = self.timed("nominal", jobs)
        labelled = list(zip(NOMINAL, results))
        title = (f"Nominal, 8-stage chain, {label} (low1: least over the stages, "
                 "fJ: net clock energy per cycle of the 9-cell chain)")
        self.emit("nominal", title, nominal_table(labelled), note, levels_table(labelled))

    def mismatch(self, cell, label):
        jobs = [Job(cell, corner, frequency, seed, "mismatch")
                for corner, frequency in SAMPLED for seed in SEEDS]
        results, note = self.timed("mismatch", jobs)
        count = len(SEEDS)
        summaries, blocks = [], []
        for index, condition in enumerate(SAMPLED):
            samples = list(zip(SEEDS, results[index * count:(index + 1) * count]))
            summaries.append((condition, sample_summary(samples)))
            blocks.append(levels_table([(condition + (str(seed),), result) for seed, result in samples]))
        title = (f"Mismatch, 3-stage chain, {label}, seeds {SEEDS[0]} to {SEEDS[-1]} "
                 "(lost: the depth rule fails within the 3 stages)")
        self.emit("mismatch", title, mismatch_table(summaries), note, "\n\n".join(blocks))


def hold_folders(prefix):
    """An open lock file that keeps a second study of the same kind out of its worker folders."""
    os.makedirs(STUDY, exist_ok=True)
    handle = open(os.path.join(STUDY, f"{prefix}workers.lock"), "w")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError:
        handle.close()
        raise StudyError(f"another study is using the {prefix}worker folders under {STUDY}")
    return handle


PARTS = ("forms", "search", "nominal", "mismatch")
CELL_PARTS = ("nominal", "mismatch")


def chosen_parts(options, parts=PARTS, cell_parts=CELL_PARTS):
    """The parts to run from --parts, --cell and --sizes, all of them when none is named."""
    allowed = cell_parts if options.cell else parts
    chosen = options.parts.split(",") if options.parts else list(allowed)
    wrong = [part for part in chosen if part not in allowed]
    if wrong:
        raise StudyError(f"parts {', '.join(wrong)} are not among {', '.join(allowed)}")
    if options.cell and options.sizes:
        raise StudyError("--sizes applies to the schematic cell, not to --cell")
    return chosen


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parts", help=f"comma-separated, from {', '.join(PARTS)}; all by default, "
                                        f"{' and '.join(CELL_PARTS)} with --cell")
    parser.add_argument("--sizes", help="wpa,wnp,wny,wpy in um for the forms, nominal and mismatch parts")
    parser.add_argument("--cell", help="netlist file whose pcd_buf subcircuit runs the nominal and mismatch parts")
    parser.add_argument("--workers", type=int, default=WORKERS, choices=range(1, WORKERS + 1))
    options = parser.parse_args(arguments)

    try:
        parts = chosen_parts(options)
        sizes = parse_sizes(options.sizes) if options.sizes else DRAWN
        cell = read_cell(options.cell) if options.cell else None
        prefix = "cell_" if options.cell else ""
        lock = hold_folders(prefix)
        study = Study(Runner(options.workers, prefix=prefix), prefix)

        if "forms" in parts:
            study.forms(sizes)
        if "search" in parts:
            best = study.search()
            if not options.sizes:
                sizes = best

        if cell is None:
            cell = schematic_cell("tgate", sizes)
            label = f"tgate form, {size_label(sizes)}"
        else:
            label = f"pcd_buf from {options.cell}"
        if "nominal" in parts:
            study.nominal(cell, label)
        if "mismatch" in parts:
            study.mismatch(cell, label)
    except (StudyError, chain_pcd.LevelError) as error:
        print(f"chain_study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
