import fnmatch
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "block"))
import netlist_check  # noqa: E402

LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def nm(value):
    return round(float(value) * 1000)


def config(text, name):
    match = re.search(rf"^export {name} = (.*)$", text, re.M)
    if match is None:
        raise ValueError(f"block/config.mk sets no {name}")
    return match.group(1).split()


class BlockGrid(unittest.TestCase):
    """the template check counts pins on the grid that block/tracks.tcl builds"""

    @classmethod
    def setUpClass(cls):
        with open(ROOT / "spec" / "template.toml", "rb") as stream:
            cls.template = tomllib.load(stream)
        cls.tracks = (ROOT / "block" / "tracks.tcl").read_text()
        cls.config = (ROOT / "block" / "config.mk").read_text()

    def test_tracks_are_the_template_grid(self):
        grid = self.template["grid"]
        loop = re.search(r"foreach layer \{([^}]*)\} \{\s*make_tracks \$layer (.*?)\n\}", self.tracks, re.S)
        self.assertIsNotNone(loop, "block/tracks.tcl has no make_tracks loop")
        self.assertEqual(loop.group(1).split(), LAYERS)
        words = loop.group(2).split()
        values = dict(zip(words[::2], words[1::2]))
        self.assertEqual(nm(values["-x_pitch"]), nm(grid["x_pitch"]))
        self.assertEqual(nm(values["-y_pitch"]), nm(grid["y_pitch"]))
        self.assertEqual(nm(values["-x_offset"]), 0)
        self.assertEqual(nm(values["-y_offset"]), 0)

    def test_cells_land_on_the_grid(self):
        grid, row = self.template["grid"], self.template["row"]
        x_pitch, y_pitch = nm(grid["x_pitch"]), nm(grid["y_pitch"])
        core = [nm(value) for value in config(self.config, "CORE_AREA")]
        die = [nm(value) for value in config(self.config, "DIE_AREA")]
        self.assertEqual(die[:2], [0, 0])
        self.assertEqual(core[0] % x_pitch, 0)
        self.assertEqual(core[1] % y_pitch, 0)
        self.assertEqual(nm(row["site_width"]) % x_pitch, 0)
        # a flipped row mirrors a crossing onto a crossing
        self.assertEqual(nm(row["height"]) % y_pitch, 0)

    def test_power_clocks_kept_out_of_repair(self):
        self.assertEqual(config(self.config, "DONT_BUFFER_PORTS"), ["1"])
        script = (ROOT / config(self.config, "PRE_FLOORPLAN_TCL")[0].replace("$(VIREO)/", "")).read_text()
        self.assertIn("set_dont_touch $net", script)
        nets = re.search(r"get_nets \{([^}]*)\}", script).group(1).split()
        self.assertTrue({"clk", "clkb"} <= set(nets))
        self.assertNotIn("set_dont_touch [get_cells", script)
        sdc = (ROOT / "block" / "vireo_block.sdc").read_text()
        self.assertNotRegex(sdc, r"(?m)^\s*create_clock")

    def test_base0_nets_kept_out_of_repair(self):
        script = (ROOT / "block" / "dont_touch.tcl").read_text()
        patterns = re.search(r"get_nets \{([^}]*)\}", script).group(1).split()
        _, _, instances, _ = netlist_check.read_netlist(ROOT / "block" / "vireo_block.v")
        data = {net for master, pins in instances.values() if master in {"pcd_buf", "pcd_and2"}
                for pin, net in pins.items() if pin in {"A", "A_N", "B", "B_N", "Y", "Y_N"}}
        self.assertEqual(len(data), 50)
        loose = sorted(net for net in data if not any(fnmatch.fnmatchcase(net, pattern) for pattern in patterns))
        self.assertEqual(loose, [])


class ClkbBufferFault(unittest.TestCase):
    """the planted clkb buffer applies to the block flow Tcl as it is now"""

    PATCH = ROOT / "tests" / "faults" / "clkb_buffer.patch"

    def test_says_it_is_a_test_bug(self):
        self.assertTrue(self.PATCH.read_text().startswith("deliberate test bug"))

    def test_applies_to_a_copy(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copytree(ROOT / "block", Path(folder) / "block")
            result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(self.PATCH)],
                                    cwd=folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("checking file block/dont_touch.tcl", result.stdout)


if __name__ == "__main__":
    unittest.main()
