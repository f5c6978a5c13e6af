import pytest

from scripts import merge_fingers

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=7 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4
+ w=7 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=7 l=0.3
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=29.4 w=29.4
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=29.4 w=29.4
X5 vss a sky130_fd_pr__cap_mim_m3_2 l=29.4 w=29.4
X6 a b vss sky130_fd_pr__res_high_po_5p73 l=1.9
X7 a b vss sky130_fd_pr__res_high_po_5p73 l=1.9
C0 a vss 1.5e-15
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith(("X", "C"))]


def test_fingers_of_both_orientations_merge_with_their_junctions():
    merged = devices(merge_fingers.merge(EXTRACTED))
    short = [words for words in merged if "l=0.15" in words]
    assert len(short) == 1
    words = short[0]
    assert words[1:5] == ["a", "g", "b", "vss"]
    assert "w=14" in words and "nf=2" in words
    # the flipped finger's drain area belongs to node b, the source here
    assert "ad=2" in words and "as=5" in words and "pd=8" in words and "ps=14" in words


def test_other_length_and_other_plates_stay_apart():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert len([words for words in merged if "l=0.3" in words]) == 1
    caps = [words for words in merged if "sky130_fd_pr__cap_mim_m3_1" in words]
    assert len(caps) == 1 and "m=2" in caps[0] and caps[0][1:3] == ["a", "vss"]
    assert len([words for words in merged if "sky130_fd_pr__cap_mim_m3_2" in words]) == 1


def test_resistors_and_wiring_kept():
    merged = devices(merge_fingers.merge(EXTRACTED))
    assert len([words for words in merged if "sky130_fd_pr__res_high_po_5p73" in words]) == 2
    assert ["C0", "a", "vss", "1.5e-15"] in merged


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace(".ends", ""))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace("w=7 l=0.3", "w=seven l=0.3"))
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(EXTRACTED.replace("X0 a g b vss", "X0 a g b"))
    assert merge_fingers.main(["merge", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


LADDER = """* ladder, extracted by Magic
.subckt ladder b0 out mid vss
X0 out b0 leg vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15
X1 out mid vss sky130_fd_pr__res_high_po_0p69 l=425.6
Cw0 out b0 2e-16
Cw1 out vss 5e-16
Cw2 mid leg 3e-16
Cw3 b0 vss 1e-16
.ends
"""


def test_static_wiring_is_merged_to_ground_with_each_net_whole():
    merged = devices(merge_fingers.merge(LADDER, ground="vss"))
    grounded = {words[1]: float(words[3]) for words in merged if words[0].startswith("CG")}
    assert all(words[2] == "vss" for words in merged if words[0].startswith("CG"))
    assert grounded == pytest.approx({"out": 7e-16, "b0": 3e-16, "mid": 3e-16, "leg": 3e-16})
    assert not [words for words in merged if words[0].startswith("Cw")]
    assert len([words for words in merged if "sky130_fd_pr__res_high_po_0p69" in words]) == 1


def test_static_merge_refuses_a_garbled_capacitor(tmp_path):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(LADDER.replace("Cw2 mid leg 3e-16", "Cw2 mid 3e-16"), ground="vss")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(LADDER.replace("3e-16", "three"), ground="vss")
    source = tmp_path / "ladder.spice"
    source.write_text(LADDER)
    assert merge_fingers.main(["merge", "--static", "vss", str(source), str(tmp_path / "out.spice")]) == 0
    assert "CG0" in (tmp_path / "out.spice").read_text()
    assert merge_fingers.main(["merge", "--static", str(source), str(tmp_path / "out.spice")]) == 2
