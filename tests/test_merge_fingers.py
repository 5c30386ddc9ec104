import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import merge_fingers  # noqa: E402
from merge_fingers import MergeError, merge  # noqa: E402

SCRIPT = ROOT / "scripts" / "merge_fingers.py"
NFET = "sky130_fd_pr__nfet_01v8"
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def mos_lines(text):
    return [line for line in text.splitlines() if NFET in line or "pfet" in line]


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


FOUR_FINGERS = f"""* test block
.subckt pair d g s b
X0 d g s b {NFET} ad=1.45 pd=10.29 as=0.8 ps=5.1 w=10 l=0.15
X1 s g d b {NFET} ad=0.8 pd=5.1 as=1.45 ps=10.29 w=10 l=0.15
X2 d g s b {NFET} ad=1.45 pd=10.29 as=0.8 ps=5.1 w=10 l=0.15
X3 d g s b {NFET} ad=1.45 pd=10.29 as=0.8 ps=5.1 w=10 l=0.15
X4 d g s b {NFET} ad=1.45 pd=10.29 as=0.8 ps=5.1 w=5 l=0.15
X5 b b b b {NFET} ad=1.45 pd=10.29 as=0.8 ps=5.1 w=10 l=0.15
X6 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 d b 1.5e-15
.ends pair
"""


def test_parallel_fingers_become_one_instance_with_m_and_mult():
    text, fingers, instances = merge(FOUR_FINGERS)
    lines = mos_lines(text)
    assert (fingers, instances) == (6, 2)
    joined = [line for line in lines if line.startswith("X0 ")]
    assert len(joined) == 1
    assert params(joined[0])["m"] == "4" and params(joined[0])["mult"] == "4"
    assert params(joined[0])["w"] == "10"


def test_drain_and_source_exchanged_with_their_areas_still_join():
    # X1 is X0 turned round: drain and source swapped, and ad/as, pd/ps with them
    text, _, _ = merge(FOUR_FINGERS)
    assert not any(line.startswith("X1 ") for line in text.splitlines())


def test_a_finger_of_another_width_stays_apart_in_either_order():
    text, _, _ = merge(FOUR_FINGERS)
    narrow = [line for line in mos_lines(text) if line.startswith("X4 ")]
    assert len(narrow) == 1 and "m=" not in narrow[0]
    reordered = FOUR_FINGERS.replace("X4 d g s b", "X9 d g s b")
    first = reordered.splitlines()
    x9 = next(line for line in first if line.startswith("X9 "))
    first.remove(x9)
    first.insert(2, x9)
    text, fingers, instances = merge("\n".join(first) + "\n")
    assert (fingers, instances) == (6, 2)
    lines = mos_lines(text)
    assert lines[0].startswith("X9 ") and "m=" not in lines[0]
    assert params(lines[1])["m"] == "4"


def test_exchanged_areas_that_differ_are_not_joined():
    # drain and source swapped but the areas left in place: a different device
    changed = FOUR_FINGERS.replace(
        f"X1 s g d b {NFET} ad=0.8 pd=5.1 as=1.45 ps=10.29",
        f"X1 s g d b {NFET} ad=1.45 pd=10.29 as=0.8 ps=5.1")
    text, fingers, instances = merge(changed)
    assert (fingers, instances) == (6, 3)
    assert params(next(line for line in mos_lines(text) if line.startswith("X0 ")))["m"] == "3"


def test_a_dummy_on_one_net_is_left_out_and_other_lines_pass():
    text, _, _ = merge(FOUR_FINGERS)
    assert not any(line.startswith("X5 ") for line in text.splitlines())
    assert "X6 d s sky130_fd_pr__cap_mim_m3_1 l=5 w=5" in text
    assert "C0 d b 1.5e-15" in text
    assert text.splitlines()[0] == "* test block"


def test_fingers_join_only_within_their_own_subcircuit():
    two = FOUR_FINGERS + FOUR_FINGERS.replace(".subckt pair", ".subckt other").replace(".ends pair", ".ends other")
    text, fingers, instances = merge(two)
    assert (fingers, instances) == (12, 4)


def test_continuation_lines_are_read():
    folded = FOUR_FINGERS.replace("X2 d g s b " + NFET + " ad=1.45", "X2 d g s b " + NFET + "\n+ ad=1.45")
    text, fingers, instances = merge(folded)
    assert (fingers, instances) == (6, 2)


@pytest.mark.parametrize("broken, words", [
    (FOUR_FINGERS.replace("w=5 l=0.15", "w=5 l0.15"), "unreadable parameter"),
    (FOUR_FINGERS.replace("w=5 l=0.15", "w=5 l=0.15 m=2"), "multiplier"),
    (FOUR_FINGERS.replace("w=5 l=0.15", "l=0.15"), "no w"),
    (FOUR_FINGERS.replace(".ends pair\n", ""), "ends inside"),
    (FOUR_FINGERS.replace(".subckt pair d g s b\n", ""), "outside any .subckt"),
    ("* nothing\n.subckt empty a\nC0 a 0 1f\n.ends\n", "no kit transistor"),
    ("+ w=1\n", "continuation"),
])
def test_garbled_netlists_are_refused(broken, words):
    with pytest.raises(MergeError, match=words):
        merge(broken)


def test_command_writes_the_netlist_and_fails_on_a_missing_file(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(FOUR_FINGERS)
    target = tmp_path / "out" / "block.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "6 fingers as 2 instances" in done.stdout
    assert target.read_text().startswith("* written by scripts/merge_fingers.py")
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(target)],
                             capture_output=True, text=True)
    assert missing.returncode != 0 and "missing" in missing.stderr
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(FOUR_FINGERS.replace("w=5 l=0.15", "w=5 l0.15"))
    refused = subprocess.run([sys.executable, str(SCRIPT), str(garbled), str(tmp_path / "g.spice")],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and not (tmp_path / "g.spice").exists()


def kit_header(mismatch):
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "corners/tt.spice"]
    lines = [".param MC_MM_SWITCH={} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
             .format(mismatch)]
    lines += [f".include {COMBINED / name}" for name in files]
    return "\n".join(lines)


def drain_current(tmp_path, body, name, mismatch=0, seed=1):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"""fingers against one instance
{kit_header(mismatch)}
.option seed={seed}
vd d 0 0.9
vg g 0 0.8
{body}
.control
op
print -i(vd)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    match = re.search(r"-i\(vd\) = (\S+)", done.stdout)
    assert match, done.stdout[-2000:]
    return float(match.group(1))


@pytest.mark.skipif(not COMBINED.is_dir(), reason="no sky130A combined models under PDK_ROOT")
def test_joined_instance_carries_the_fingers_current_on_the_kit_model(tmp_path):
    fingers = "\n".join(f"x{index} d g 0 0 {NFET} w=10 l=0.15 ad=1.45 as=1.45 pd=10.29 ps=10.29"
                        for index in range(4))
    text, _, _ = merge(f".subckt block d g\n{fingers}\n.ends\n")
    joined = "\n".join(line for line in text.splitlines() if line.startswith("x0"))
    one = drain_current(tmp_path, fingers.splitlines()[0], "one")
    four = drain_current(tmp_path, fingers, "four")
    merged = drain_current(tmp_path, joined, "merged")
    assert one > 1e-4
    assert four == pytest.approx(4 * one, rel=1e-6)
    assert merged == pytest.approx(four, rel=1e-6)


@pytest.mark.skipif(not COMBINED.is_dir(), reason="no sky130A combined models under PDK_ROOT")
def test_mult_shrinks_the_mismatch_draw_by_the_root_of_the_finger_count(tmp_path):
    # one draw each: a single finger, the same finger at m=16 and mult=16 (drawn as their mean),
    # and m=16 alone, which keeps one finger's spread; over the same seeds
    single, joined, shared = [], [], []
    for seed in range(1, 13):
        single.append(drain_current(tmp_path, f"x0 d g 0 0 {NFET} w=1 l=0.15", f"s{seed}", 1, seed))
        joined.append(drain_current(tmp_path, f"x0 d g 0 0 {NFET} w=1 l=0.15 m=16 mult=16", f"j{seed}", 1, seed)
                      / 16)
        shared.append(drain_current(tmp_path, f"x0 d g 0 0 {NFET} w=1 l=0.15 m=16", f"m{seed}", 1, seed) / 16)
    nominal = drain_current(tmp_path, f"x0 d g 0 0 {NFET} w=1 l=0.15", "nominal", 0)
    spread = [max(abs(value / nominal - 1) for value in values) for values in (single, joined, shared)]
    assert spread[0] > 0.01
    assert spread[2] == pytest.approx(spread[0], rel=1e-6)
    # the same normal draw divided by sqrt(16): a quarter of the spread, within the device's curvature
    assert spread[1] == pytest.approx(spread[0] / 4, rel=0.25)
