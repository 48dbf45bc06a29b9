#!/usr/bin/env python3
"""Schematic-level sizing study of pcd_buf on the chain bench.

Run by hand from the repository root, never in CI:

    python3 benches/chain_study.py                  minimum size, search, chosen size
    python3 benches/chain_study.py --sizes 0.5,0.5,0.5,0.5
    python3 benches/chain_study.py --cell build/extracted/pcd_buf.spice

Sizes are the widths in um of the groups MPA/MPAN, MNP/MNPN, MNY/MNYN and
MPY/MPYN, all at L = 0.13 um. Runs go to build/study/worker_N, one folder per
worker. Tables are printed as reStructuredText.
"""

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import chain_pcd  # noqa: E402

BENCH = os.path.join("benches", "chain_pcd.sp")
STUDY = os.path.join("build", "study")
SEARCH_LEVELS = os.path.join(STUDY, "search_levels.rst")
SHOWN = 20
KIT = "ihp-sg13g2"

CORNERS = {
    "tt": {"library": "mos_tt", "vdd": 1.2, "temp": 25},
    "ss": {"library": "mos_ss", "vdd": 1.08, "temp": 125},
}
FREQUENCIES = {"50MHz": 50e6, "5MHz": 5e6}
CONDITIONS = [(corner, frequency) for corner in CORNERS for frequency in FREQUENCIES]
SEARCH_CONDITIONS = [("ss", "50MHz"), ("ss", "5MHz")]

GROUPS = ["wpa", "wnp", "wny", "wpy"]
MINIMUM = (0.5, 0.5, 0.5, 0.5)

# single fingers that fit the 3.78 um row in magic's rules: nMOS between the
# ptap spacing and the NWell edge up to 0.96 um, pMOS inside the pSD band up to 1.24 um
PMOS_WIDTHS = (0.5, 0.75, 1.0, 1.2)
NMOS_WIDTHS = (0.5, 0.6, 0.7, 0.8, 0.95)
CANDIDATES = list(itertools.product(PMOS_WIDTHS, NMOS_WIDTHS, NMOS_WIDTHS, PMOS_WIDTHS))
LIMITS = {"wpa": 1.2, "wnp": 0.95, "wny": 0.95, "wpy": 1.2}

TABLE_STAGES = (1, 2, 4, 7, 8)
PLAN_HIGH0 = {1: "0.40", 4: "0.65", 7: "about 0.9"}

CELL = """\
.subckt pcd_buf A A_N CLK CLKB Y Y_N VDD VSS wpa={wpa}u wnp={wnp}u wny={wny}u wpy={wpy}u
xmpa P A CLKB VDD sg13_lv_pmos w={{wpa}} l=0.13u
xmpan P_N A_N CLKB VDD sg13_lv_pmos w={{wpa}} l=0.13u
xmnp P P_N CLKB VSS sg13_lv_nmos w={{wnp}} l=0.13u
xmnpn P_N P CLKB VSS sg13_lv_nmos w={{wnp}} l=0.13u
xmny Y P CLK VSS sg13_lv_nmos w={{wny}} l=0.13u
xmnyn Y_N P_N CLK VSS sg13_lv_nmos w={{wny}} l=0.13u
xmpy Y Y_N CLK VDD sg13_lv_pmos w={{wpy}} l=0.13u
xmpyn Y_N Y CLK VDD sg13_lv_pmos w={{wpy}} l=0.13u
.ends
"""


class StudyError(Exception):
    pass


def check_sizes(sizes):
    if len(sizes) != len(GROUPS):
        raise StudyError(f"{len(GROUPS)} widths expected, {len(sizes)} given")
    for group, width in zip(GROUPS, sizes):
        if not 0.5 <= width <= LIMITS[group]:
            raise StudyError(f"{group} = {width} um is outside 0.5 to {LIMITS[group]} um")


def read_cell(path):
    """The pcd_buf subcircuit of a netlist file, such as the one signoff extract writes."""
    if not os.path.isfile(path):
        raise StudyError(f"no netlist {path}")
    with open(path) as handle:
        text = handle.read()
    found = re.search(r"(?ims)^\.subckt\s+pcd_buf\s+(.*?)$(.*?)^\.ends\b", text)
    if not found:
        raise StudyError(f"{path} holds no .subckt pcd_buf ... .ends")
    ports = found.group(1).split()
    if [port.upper() for port in ports] != ["A", "A_N", "CLK", "CLKB", "Y", "Y_N", "VDD", "VSS"]:
        raise StudyError(f"pcd_buf in {path} has ports {' '.join(ports)}, not A A_N CLK CLKB Y Y_N VDD VSS")
    return found.group(0)


def study_deck(bench, design, corner, frequency):
    """The bench around one pcd_buf: design is a size tuple or a subcircuit's text."""
    title, _, body = bench.partition("\n")
    body, count = re.subn(r"(?m)^\.param freq=\S+$", f".param freq={frequency:g}", body)
    if count != 1:
        raise StudyError(f"{BENCH} must hold exactly one '.param freq=' line")

    settings = CORNERS[corner]
    cell = design if isinstance(design, str) else CELL.format(**dict(zip(GROUPS, design)))
    head = [
        title,
        f".lib cornerMOSlv.lib {settings['library']}",
        f".temp {settings['temp']}",
        f".param vdd={settings['vdd']}",
        cell,
    ]
    return "\n".join(head) + body


class Runner:
    def __init__(self, bench, workers):
        self.bench = bench
        self.workers = workers
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise StudyError("PDK_ROOT is not set")
        self.spiceinit = os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(self.spiceinit):
            raise StudyError(f"the kit's .spiceinit is missing at {self.spiceinit}")
        self.environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    def run_one(self, folder, job):
        sizes, corner, frequency = job
        deck = study_deck(self.bench, sizes, corner, FREQUENCIES[frequency])
        raw = os.path.join(folder, chain_pcd.RAW_NAME)
        if os.path.exists(raw):
            os.remove(raw)
        with open(os.path.join(folder, "chain.sp"), "w") as handle:
            handle.write(deck)

        with open(os.path.join(folder, "run.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=self.environment).returncode
        with open(os.path.join(folder, "run.log")) as log:
            text = log.read()
        if status != 0 or re.search(r"(?im)^\s*error", text):
            tail = "\n".join(text.splitlines()[-15:])
            raise StudyError(f"ngspice failed on {job} in {folder}:\n{tail}")

        levels, vdd = chain_pcd.stage_levels(chain_pcd.read_raw(raw))
        return levels, vdd

    def run(self, jobs):
        """Results in job order. Job i runs in worker i mod workers."""
        results = [None] * len(jobs)
        failures = []

        def work(worker):
            folder = os.path.join(STUDY, f"worker_{worker}")
            os.makedirs(folder, exist_ok=True)
            shutil.copy(self.spiceinit, os.path.join(folder, ".spiceinit"))
            for index in range(worker, len(jobs), self.workers):
                if failures:
                    return
                try:
                    results[index] = self.run_one(folder, jobs[index])
                except (StudyError, chain_pcd.LevelError) as error:
                    failures.append(str(error))
                    return

        threads = [threading.Thread(target=work, args=(worker,)) for worker in range(self.workers)]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        if failures:
            raise StudyError(failures[0])
        return results


def worst(results):
    """Worst depth, high0 after 4 and 8 stages and low1 after 8 stages over several runs."""
    return (min(chain_pcd.failing_depth(levels, vdd) for levels, vdd in results),
            max(levels[3]["high0"] for levels, _ in results),
            max(levels[7]["high0"] for levels, _ in results),
            min(levels[7]["low1"] for levels, _ in results))


def merit(results):
    """Sort key, smaller is better: deeper failure, then lower high0 after 4, then after 8 stages."""
    depth, high0_4, high0_8, _ = worst(results)
    return (-depth, high0_4, high0_8)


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


def levels_table(results):
    header = ["corner", "clk", "level"] + [str(stage) for stage in range(1, 9)] + ["depth"]
    rows = []
    for (corner, frequency), (levels, vdd) in results:
        for name in ("high0", "peak0", "low1"):
            depth = "" if name == "low1" else str(chain_pcd.failing_depth(levels, vdd, name))
            rows.append([corner, frequency, name] + [f"{level[name]:.3f}" for level in levels]
                        + [depth])
    return table(header, rows)


def minimum_table(results):
    header = ["corner", "clk"] + [f"high0_{stage}" for stage in TABLE_STAGES] \
        + [f"peak0_{stage}" for stage in TABLE_STAGES] + ["depth", "peak depth"]
    rows = [["plan", "50MHz"] + [PLAN_HIGH0.get(stage, "") for stage in TABLE_STAGES] * 2 + ["", ""]]
    for (corner, frequency), (levels, vdd) in results:
        rows.append([corner, frequency]
                    + [f"{levels[stage - 1]['high0']:.3f}" for stage in TABLE_STAGES]
                    + [f"{levels[stage - 1]['peak0']:.3f}" for stage in TABLE_STAGES]
                    + [str(chain_pcd.failing_depth(levels, vdd)),
                       str(chain_pcd.failing_depth(levels, vdd, "peak0"))])
    return table(header, rows)


def search_table(ranked):
    header = GROUPS + ["depth", "high0_4", "high0_8", "low1_8"]
    rows = []
    for sizes, results in ranked:
        depth, high0_4, high0_8, low1_8 = worst(results)
        rows.append([f"{width:g}" for width in sizes]
                    + [str(depth), f"{high0_4:.3f}", f"{high0_8:.3f}", f"{low1_8:.3f}"])
    return table(header, rows)


def search_levels(ranked):
    blocks = []
    for sizes, results in ranked:
        blocks.append(size_label(sizes) + "\n\n"
                      + levels_table(list(zip(SEARCH_CONDITIONS, results))))
    return "\n\n".join(blocks) + "\n"


def conditions(runner, design):
    results = runner.run([(design, corner, frequency) for corner, frequency in CONDITIONS])
    return list(zip(CONDITIONS, results))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", help="wpa,wnp,wny,wpy in um, evaluated alone at every condition")
    parser.add_argument("--cell", help="netlist file whose pcd_buf subcircuit is evaluated alone at every condition")
    parser.add_argument("--workers", type=int, default=3, choices=(1, 2, 3))
    arguments = parser.parse_args()

    try:
        if not os.path.isfile(BENCH):
            raise StudyError(f"{BENCH} not found, run from the repository root")
        with open(BENCH) as handle:
            runner = Runner(handle.read(), arguments.workers)

        if arguments.cell:
            print(f"Levels, pcd_buf from {arguments.cell}\n")
            print(levels_table(conditions(runner, read_cell(arguments.cell))))
            return 0

        if arguments.sizes:
            try:
                sizes = tuple(float(width) for width in arguments.sizes.split(","))
            except ValueError:
                raise StudyError(f"cannot read widths from '{arguments.sizes}'")
            check_sizes(sizes)
            print(f"Levels, {size_label(sizes)}\n")
            print(levels_table(conditions(runner, sizes)))
            return 0

        for sizes in CANDIDATES:
            check_sizes(sizes)

        print("Minimum size against the plan\n")
        minimum = conditions(runner, MINIMUM)
        print(minimum_table(minimum))
        print("\nLevels, minimum size\n")
        print(levels_table(minimum))
        sys.stdout.flush()

        jobs = [(sizes, corner, frequency) for sizes in CANDIDATES
                for corner, frequency in SEARCH_CONDITIONS]
        found = runner.run(jobs)
        width = len(SEARCH_CONDITIONS)
        grouped = [found[index:index + width] for index in range(0, len(found), width)]
        ranked = sorted(zip(CANDIDATES, grouped), key=lambda item: merit(item[1]))
        with open(SEARCH_LEVELS, "w") as handle:
            handle.write(search_levels(ranked))

        names = " and ".join(f"{corner} {frequency}" for corner, frequency in SEARCH_CONDITIONS)
        print(f"\nSearch, worst of {names}, best {SHOWN} of {len(CANDIDATES)} size sets\n")
        print(search_table(ranked[:SHOWN]))
        print(f"\nEvery size set, per stage, is in {SEARCH_LEVELS}")
        sys.stdout.flush()

        chosen = ranked[0][0]
        print(f"\nLevels, chosen size ({size_label(chosen)})\n")
        print(levels_table(conditions(runner, chosen)))
    except (StudyError, chain_pcd.LevelError) as error:
        print(f"chain_study: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
