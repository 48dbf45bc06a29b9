import os
import pathlib
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent

PORTS = ["A", "A_N", "CLK", "CLKB", "Y", "Y_N", "VDD", "VSS"]

# name: drain, gate, source, body, model
DEVICES = {
    "XMPA": ("P", "A", "CLKB", "VDD", "sg13_lv_pmos"),
    "XMPAN": ("P_N", "A_N", "CLKB", "VDD", "sg13_lv_pmos"),
    "XMNP": ("P", "P_N", "CLKB", "VSS", "sg13_lv_nmos"),
    "XMNPN": ("P_N", "P", "CLKB", "VSS", "sg13_lv_nmos"),
    "XMNY": ("Y", "P", "CLK", "VSS", "sg13_lv_nmos"),
    "XMNYN": ("Y_N", "P_N", "CLK", "VSS", "sg13_lv_nmos"),
    "XMPY": ("Y", "A_N", "CLK", "VDD", "sg13_lv_pmos"),
    "XMPYN": ("Y_N", "A", "CLK", "VDD", "sg13_lv_pmos"),
}


def netlist(work, source=None):
    home = work / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    target = work / "build" / "spice" / "pcd_buf.spice"
    command = ["make", "-f", "xschem/netlist.mk", f"BUILD={work / 'build'}", str(target)]
    if source is not None:
        command.append(f"XSCHEM_DIR={source}")
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    return result, target


class NetlistTest(unittest.TestCase):

    def setUp(self):
        self.work = pathlib.Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.work)

    def copy_cell(self):
        source = self.work / "source"
        source.mkdir()
        for suffix in (".sch", ".sym"):
            shutil.copy(ROOT / "xschem" / f"pcd_buf{suffix}", source)
        return source

    def test_subcircuit(self):
        result, target = netlist(self.work)
        self.assertEqual(result.returncode, 0, result.stderr)
        cards = [line.split() for line in target.read_text().splitlines()
                 if line.strip() and not line.startswith("*")]

        self.assertEqual(cards[0], [".subckt", "pcd_buf"] + PORTS)
        self.assertEqual(cards[-1], [".ends"])

        devices = {card[0]: tuple(card[1:6]) for card in cards[1:-1]}
        self.assertEqual(len(devices), len(cards) - 2, "repeated device names")
        self.assertEqual(devices, DEVICES)

    def test_garbled_schematic(self):
        source = self.copy_cell()
        schematic = source / "pcd_buf.sch"
        lines = schematic.read_text().splitlines(keepends=True)
        broken = next(i for i, line in enumerate(lines) if "name=MPA\n" in line)
        lines[broken] = lines[broken].split(" 0 -100 ")[0] + "\n"
        schematic.write_text("".join(lines))

        result, target = netlist(self.work, source)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("netlist: xschem reported problems", result.stderr)
        self.assertFalse(target.exists())

    def test_missing_schematic(self):
        source = self.copy_cell()
        (source / "pcd_buf.sch").unlink()

        result, target = netlist(self.work, source)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("netlist: no schematic", result.stderr)
        self.assertFalse(target.exists())

    def test_missing_symbol(self):
        source = self.copy_cell()
        (source / "pcd_buf.sym").unlink()

        result, target = netlist(self.work, source)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("netlist: no symbol", result.stderr)
        self.assertFalse(target.exists())


if __name__ == "__main__":
    unittest.main()
