import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from ota_op import (OperatingPointError, group, margins, points_control, read_figures,  # noqa: E402
                    schematic_devices, subckt_lines, table)

SCHEMATIC = """* schematic style
.subckt sagwake_ota vdda vss vgp outn vbp vbpc vcmfb
*.PININFO vdda:B vss:B
XMT tsrc vbp vdda vdda sg13_lv_pmos w=160u l=1u ng=16 m=1
XM1 foldn vgp tail tail sg13_lv_pmos w=30u l=0.5u ng=6 m=1
XM7 outn boostn foldn vss sg13_lv_nmos w=50u l=0.5u ng=10 m=1
XM9 foldn vcmfb vss vss sg13_lv_nmos w=130u l=2u ng=13 m=1
XMB5n bmirn bmirn vss vss sg13_lv_nmos w=5.5u l=2u ng=1 m=1
.ends
"""

EXTRACTED = """.subckt sagwake_cmfb vdda vss
X0 foldn vcmfb vss vss sg13_lv_nmos w=10u l=2u
.ends sagwake_cmfb
.SUBCKT sagwake_ota vdda vss vgp outn vbp vbpc vcmfb
X0 vdda vbp tsrc vdda sg13_lv_pmos ad=1.9p pd=10.38u
+ as=3.4p ps=20.68u w=10u l=1u
X1 tsrc vbp vdda vdda sg13_lv_pmos w=10u l=1u
X2 tail vgp foldn tail sg13_lv_pmos w=5u l=0.5u
X3 foldn boostn outn vss sg13_lv_nmos w=5u l=0.5u
X4 vss vcmfb foldn vss sg13_lv_nmos w=10u l=2u
X5 vss bmirn bmirn vss sg13_lv_nmos w=5.5u l=2u
X6 vss vss vss vss sg13_lv_nmos w=10u l=2u
X7 tail tail tail tail sg13_lv_pmos w=5u l=0.5u
C1 foldn vss 1.2e-15
.ENDS sagwake_ota
"""

LABELS = ["MT", "M1", "M7", "M9", "MB5n"]


def grouped(extracted=EXTRACTED):
    devices = schematic_devices(subckt_lines(SCHEMATIC))
    return group(subckt_lines(extracted), devices), devices


def test_fingers_group_into_schematic_devices():
    groups, _ = grouped()
    assert groups == {"MT": ["X0", "X1"], "M1": ["X2"], "M7": ["X3"], "M9": ["X4"], "MB5n": ["X5"]}


@pytest.mark.parametrize("old, new, words", [
    ("X3 foldn boostn outn", "X3 boostn foldn outn", "X3 .* fits no device"),
    ("X3 foldn boostn outn vss sg13_lv_nmos", "X3 foldn boostn outn vss sg13_lv_pmos", "X3 .* fits no device"),
    ("X6 vss vss vss vss", "X6 vss vss foldn vss", "X6 .* fits no device"),
    ("X2 tail vgp foldn tail sg13_lv_pmos", "C2 tail foldn 1f", "no instance of M1"),
    ("vss sg13_lv_nmos w=10u l=2u\nX5", "vss sg13_hv_nmos w=10u l=2u\nX5", "X4 .* is not an instance"),
    (".ENDS sagwake_ota", "", "no .ends"),
    (".SUBCKT sagwake_ota", ".SUBCKT sagwake_otb", "defines sagwake_ota 0 times"),
])
def test_broken_netlists_fail(old, new, words):
    with pytest.raises(OperatingPointError, match=words):
        grouped(EXTRACTED.replace(old, new))


def test_schematic_twins_fail():
    with pytest.raises(OperatingPointError, match="share their nets"):
        schematic_devices(subckt_lines(SCHEMATIC.replace("XM1 foldn vgp tail", "XM1 tsrc vbp vdda")))


def test_control_probes_every_finger():
    groups, devices = grouped()
    text = points_control(groups, devices)
    assert text.count("op\n") == 3
    assert "let id_ua = id_ua + abs(@n.xota_b.x1.nsg13_lv_pmos[ids])" in text
    assert "let vdsat = abs(@n.xota_b.x3.nsg13_lv_nmos[vdss])" in text
    assert "let pin = $outn_frozen - (0.25)" in text
    assert 'echo "MB5n_neg_vds = $&vds"' in text


def printed(skip=None, extra=""):
    lines = []
    for point, difference in (("cm", "1e-06"), ("pos", "0.500001"), ("neg", "-0.499999")):
        lines += [f"{point}_out_diff_v = {difference}", f"{point}_outp_pin_na = -30", f"{point}_outn_pin_na = 30"]
        for label in LABELS:
            lines += [f"{label}_{point}_id_ua = 25.5", f"{label}_{point}_vds = {0.3 if point == 'neg' else 0.2}",
                      f"{label}_{point}_vdsat = 0.12"]
    return "\n".join(line for line in lines if line != skip) + extra + "\nngspice-45 done\n"


def test_figures_margins_and_table():
    figures = read_figures(printed(), LABELS)
    assert figures["M7_neg_vds"] == 0.3
    margin = margins(figures, LABELS)
    assert margin["M7"]["neg"] == pytest.approx(0.18)
    assert min(margin["M7"].values()) == pytest.approx(0.08)
    text = table("tt", figures, margin)
    assert text.startswith(".. list-table:: tt\n   :header-rows: 1\n")
    assert "   * - M7\n     - 25.50 / 25.50 / 25.50\n     - 0.200 / 0.200 / 0.300\n" in text
    assert "     - 80 (cm)\n" in text


@pytest.mark.parametrize("text, words", [
    (printed(skip="M9_pos_vdsat = 0.12"), "gave no M9_pos_vdsat"),
    (printed().replace("M1_cm_vds = 0.2", "M1_cm_vds = nan"), "unreadable figure: M1_cm_vds"),
    (printed().replace("M1_cm_vds = 0.2", "M1_cm_vds = 0.2.1"), "unreadable figure: M1_cm_vds"),
    (printed(extra="\nMT_cm_id_ua = 25.5"), "printed twice"),
    (printed().replace("pos_out_diff_v = 0.500001", "pos_out_diff_v = 0"), "point pos"),
    ("", "gave no"),
])
def test_garbled_output_fails(text, words):
    with pytest.raises(OperatingPointError, match=words):
        read_figures(text, LABELS)


def test_missing_netlist_fails(tmp_path):
    script = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "ota_op.py")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "h.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
                       SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert done.returncode == 1
    assert "absent.spice" in done.stderr
    environment.pop("SIGNOFF_CORNER")
    assert subprocess.run([sys.executable, script], env=environment, capture_output=True).returncode == 1
