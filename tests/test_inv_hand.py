import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import liberty  # noqa: E402

LIBERTY = os.path.join(ROOT, "lib", "kitref_typ_1p20V_25C.lib")
NETLIST = os.path.join(ROOT, "build", "extracted", "sg13g2_inv_1.spice")
DECK = os.path.join(ROOT, "tests", "cases", "char", "inv_1_hand.sp")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")

TRANSITION_NS = 0.0186
LOAD_PF = 0.3
TOLERANCE = 0.05
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class HandError(Exception):
    pass


def measures(text, names):
    """Values in ns of the named .meas lines of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            name, value = match.groups()
            try:
                seconds = float(value)
            except ValueError:
                raise HandError(f"measure {name} reads {value!r}")
            if name in found and found[name] != seconds * 1e9:
                raise HandError(f"measure {name} is printed twice with different values")
            found[name] = seconds * 1e9
    missing = [name for name in names if name not in found]
    if missing:
        raise HandError(f"no value for {', '.join(missing)} in the ngspice output")
    return found


def agrees(measured, table, tolerance=TOLERANCE):
    return abs(measured - table) <= tolerance * table


def table_values(path):
    library = liberty.read(path)
    for name, value in (("nom_voltage", 1.2), ("nom_temperature", 25)):
        if library.number(name) != value:
            raise HandError(f"{path} has {name} {library.number(name):g}, {value:g} expected")
    timing = library.cell("sg13g2_inv_1").pin("Y").timing("A")
    return {kind: timing.table(kind).at(TRANSITION_NS, LOAD_PF) for kind in KINDS}


def extracted_netlist():
    if not os.path.exists(NETLIST):
        command = ["signoff", "extract", "signoff/kitref.toml", "sg13g2_inv_1"]
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise HandError("signoff is not on PATH, so the netlist cannot be extracted")
        if result.returncode != 0 or not os.path.exists(NETLIST):
            raise HandError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return NETLIST


def simulate():
    folder = tempfile.mkdtemp()
    try:
        for source in (DECK, extracted_netlist(), SPICEINIT):
            if not os.path.exists(source):
                raise HandError(f"{source} is missing")
            shutil.copy(source, folder)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
        try:
            result = subprocess.run(["ngspice", "-b", os.path.basename(DECK)], cwd=folder,
                                    env=environment, capture_output=True, text=True)
        except FileNotFoundError:
            raise HandError("ngspice is not on PATH")
    finally:
        shutil.rmtree(folder)
    log = result.stdout + result.stderr
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise HandError(f"ngspice failed ({result.returncode}):\n{log}")
    return measures(log, KINDS)


class Helpers(unittest.TestCase):
    LOG = ("cell_fall           =  6.738489e-10 targ=  1.689349e-09 trig=  1.015500e-09\n"
           "rise_transition     =  1.206305e-09 targ=  7.548698e-09 trig=  6.342393e-09\n")

    def test_measures_read(self):
        values = measures(self.LOG, ("cell_fall", "rise_transition"))
        self.assertAlmostEqual(values["cell_fall"], 0.6738489)
        self.assertAlmostEqual(values["rise_transition"], 1.206305)

    def test_missing_measure_fails(self):
        with self.assertRaises(HandError):
            measures(self.LOG, ("cell_fall", "cell_rise"))

    def test_failed_measure_fails(self):
        with self.assertRaises(HandError):
            measures("cell_fall = failed\n", ("cell_fall",))

    def test_empty_output_fails(self):
        with self.assertRaises(HandError):
            measures("", ("cell_fall",))

    def test_tolerance_both_ways(self):
        self.assertTrue(agrees(1.049, 1.0))
        self.assertFalse(agrees(1.051, 1.0))
        self.assertTrue(agrees(0.951, 1.0))
        self.assertFalse(agrees(0.949, 1.0))

    def test_missing_liberty_fails(self):
        with self.assertRaises(liberty.LibertyError):
            table_values(os.path.join(tempfile.gettempdir(), "nokit_typ_1p20V_25C.lib"))

    def test_deck_is_at_the_grid_point(self):
        with open(DECK) as handle:
            text = handle.read()
        self.assertIn(f".param transition={TRANSITION_NS}n", text)
        self.assertIn(f".param load={LOAD_PF}p", text)
        self.assertIn(".param ramp={transition/0.6}", text)
        self.assertIn(".param vdd=1.2", text)
        self.assertIn(".lib cornerMOSlv.lib mos_tt", text)
        self.assertIn(".temp 25", text)


class InverterAgainstLiberty(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.table = table_values(LIBERTY)
        cls.measured = simulate()

    def test_tolerance_separates_the_edges(self):
        for first, second in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
            with self.subTest(first):
                half = abs(self.table[first] - self.table[second]) / 2
                for kind in (first, second):
                    self.assertLess(TOLERANCE * self.table[kind], half)

    def test_cell_fall(self):
        measured, table = self.measured["cell_fall"], self.table["cell_fall"]
        self.assertTrue(agrees(measured, table),
                        f"cell_fall: ngspice {measured:.5f} ns, Liberty {table:.5f} ns")

    def test_rise_transition(self):
        measured, table = self.measured["rise_transition"], self.table["rise_transition"]
        self.assertTrue(agrees(measured, table),
                        f"rise_transition: ngspice {measured:.5f} ns, Liberty {table:.5f} ns")

    def test_swapped_edge_or_factor_two_is_caught(self):
        for kind, other in (("cell_fall", "cell_rise"), ("rise_transition", "fall_transition")):
            with self.subTest(kind):
                measured = self.measured[kind]
                self.assertFalse(agrees(measured, self.table[other]))
                self.assertFalse(agrees(measured, 2 * self.table[kind]))
                self.assertFalse(agrees(measured, self.table[kind] / 2))


if __name__ == "__main__":
    unittest.main()
