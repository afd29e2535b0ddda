import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from boost_probe import ProbeError, deck, probe_subckt  # noqa: E402

SCHEMATIC = """* schematic style
.subckt sagwake_ota vdda vss foldn outn
XM7 outn boostn foldn vss sg13_lv_nmos w=25u l=0.5u ng=5 m=1
XMB2n boostn foldn btailn btailn sg13_lv_pmos w=4u l=1u ng=1 m=1
XMB4n boostn bmirn vss vss sg13_lv_nmos w=5u l=2u ng=1 m=1
XM8 outp boostp foldp vss sg13_lv_nmos w=25u l=0.5u ng=5 m=1
.ends
"""

EXTRACTED = """.subckt other a b
X0 a boostn b b sg13_lv_nmos w=1u l=1u
.ends
.SUBCKT sagwake_ota vdda vss outn
X3 outn boostn foldn vss sg13_lv_nmos ad=1p pd=4u
+ as=1p ps=4u w=5u l=0.5u
X4 outn boostn foldn vss sg13_lv_nmos w=5u l=0.5u
X9 boostn bmirn vss vss sg13_lv_nmos w=5u l=2u
Cw1 boostn vss 1.2e-15
.ENDS
"""


def test_gates_move_and_drains_stay():
    text = probe_subckt(SCHEMATIC)
    assert text.splitlines()[0] == ".subckt sagwake_ota_probe vdda vss foldn outn boostn boostn_gate"
    assert "XM7 outn boostn_gate foldn vss sg13_lv_nmos w=25u l=0.5u ng=5 m=1" in text
    assert "XMB2n boostn foldn btailn btailn sg13_lv_pmos" in text
    assert "XMB4n boostn bmirn vss vss" in text
    assert "XM8 outp boostp foldp vss" in text
    assert text.splitlines()[-1] == ".ends sagwake_ota_probe"


def test_extracted_fingers_and_continuations():
    text = probe_subckt(EXTRACTED)
    assert text.count("boostn_gate") == 3
    assert "X3 outn boostn_gate foldn vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.5u" in text
    assert "Cw1 boostn vss 1.2e-15" in text
    assert "X0 a boostn b b" not in text


@pytest.mark.parametrize("netlist, words", [
    (SCHEMATIC.replace("sagwake_ota", "sagwake_otb"), "0 times"),
    (SCHEMATIC.replace(".ends", ""), "no .ends"),
    (SCHEMATIC.replace("XM7 outn boostn", "XM7 outn boostp"), "no MOS gate"),
    (SCHEMATIC.replace("XMB2n boostn", "XMB2n bx").replace("XMB4n boostn", "XMB4n bx"), "nothing but gates"),
    (SCHEMATIC.replace("foldn outn", "foldn boostn"), "is a port"),
    (SCHEMATIC + SCHEMATIC, "2 times"),
    ("", "0 times"),
])
def test_unusable_netlists_fail(netlist, words):
    with pytest.raises(ProbeError, match=words):
        probe_subckt(netlist)


def test_deck_puts_includes_after_the_title():
    lines = deck("* title\n.include $ROOT/x.inc\n.end\n", "/h.spice", "/n.spice").splitlines()
    assert lines[:3] == ["* title", ".include /h.spice", ".include /n.spice"]
    assert "$ROOT" not in lines[3]


def test_missing_netlist_fails(tmp_path):
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "boost_probe.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "absent.spice" in done.stderr
    environment.pop("SIGNOFF_NETLIST")
    assert subprocess.run([sys.executable, script], env=environment, capture_output=True).returncode == 1
