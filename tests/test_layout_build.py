import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
PDK = "ihp-sg13g2"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


class LayoutBuild(unittest.TestCase):
    """The magic driver on small cells of its own: it writes gds and lef, or refuses."""

    def setUp(self):
        self.work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)
        (self.work / "layout").mkdir()
        (self.work / "spec").mkdir()
        for name in ("template.tcl", "build.tcl", "layout.mk"):
            shutil.copy(ROOT / "layout" / name, self.work / "layout")
        shutil.copy(ROOT / "spec" / "template.toml", self.work / "spec")
        for case in CASES.glob("*.tcl"):
            shutil.copy(case, self.work / "layout")

    def make(self, cell):
        command = ["make", "-f", "layout/layout.mk", "BUILD=build", f"PDK={PDK}",
                   f"PDK_ROOT={PDK_ROOT}", f"build/gds/{cell}.gds"]
        return subprocess.run(command, cwd=self.work, capture_output=True, text=True, timeout=300)

    def test_frame_builds(self):
        result = self.make("frame_only")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater((self.work / "build" / "gds" / "frame_only.gds").stat().st_size, 0)
        lef = (self.work / "build" / "lef" / "frame_only.lef").read_text()
        self.assertIn("SIZE 0.960 BY 3.780", lef)
        self.assertIn("SITE CoreSite", lef)

    def test_drc_error_refused(self):
        result = self.make("drc_sliver")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("drc_sliver has", result.stderr)
        self.assertIn("M1.a", result.stderr)
        self.assertFalse((self.work / "build" / "gds" / "drc_sliver.gds").exists())

    def test_tcl_error_refused(self):
        result = self.make("tcl_error")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("tcl_error:", result.stderr)
        self.assertFalse((self.work / "build" / "gds" / "tcl_error.gds").exists())

    def test_unknown_cell_refused(self):
        env = dict(os.environ, CELL="no_such_cell", BUILD="build", PDK=PDK)
        rc = f"{PDK_ROOT}/{PDK}/libs.tech/magic/{PDK}.magicrc"
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "layout/build.tcl"],
                                cwd=self.work, env=env, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=300)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no layout/no_such_cell.tcl", result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
