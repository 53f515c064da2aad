import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from plmuller.block.bench import BenchError, unconditional

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "block" / "pipe4_tb.v"
NETLIST = ROOT / "build" / "block" / "6_final.v"

built = pytest.mark.built

LOST_TOKEN = """\
Deliberate test bug: the producer sends the sixth token without waiting for the
acknowledge of the fifth, so the first stage cannot take both and the two cancel.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -66,3 +66,3 @@
 \t\t\t// producer: the next token a fixed delay after the last is taken
-\t\t\tif (in_ack !== in_req || sent == TOKENS)
+\t\t\tif ((in_ack !== in_req && sent != 5) || sent == TOKENS)
 \t\t\t\tsend_wait = 0;
"""

STAGE_NOT_RESET = """\
Deliberate test bug: reset never reaches the third stage, whose node stays unknown.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -52,3 +52,4 @@
 \tinitial begin
 \t\t{in_req, out_ack0, out_ack1, reset_b} = 4'b0000;
+\t\tforce dut.stage2.RESET_B = 1'b1;
 \t\t{step, sent, received, last_change} = 0;
"""

NEVER_RESET = """\
Deliberate test bug: reset is never asserted, so every stage starts unknown.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -52,3 +52,3 @@
 \tinitial begin
-\t\t{in_req, out_ack0, out_ack1, reset_b} = 4'b0000;
+\t\t{in_req, out_ack0, out_ack1, reset_b} = 4'b0001;
 \t\t{step, sent, received, last_change} = 0;
"""

STALLED = """\
Deliberate test bug: the second consumer never acknowledges, so the stream stalls.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -89,3 +89,3 @@
 \t\t\telse begin
-\t\t\t\tout_ack1 = out_req;
+\t\t\t\tout_ack1 = out_ack1;
 \t\t\t\tack1_wait = 0;
"""


def check(home, folder, *arguments, path=None):
    env = dict(os.environ, HOME=str(home))
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, "-m", "plmuller.block", "--out", str(folder), *arguments],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert len(lines) == 1, result.stdout + result.stderr
    return result.returncode, lines[0]


def patched(tmp_path, text):
    patch = tmp_path / "bug.patch"
    patch.write_text(text)
    copy = tmp_path / "pipe4_tb.v"
    done = subprocess.run(["patch", "--quiet", "--output", str(copy), str(BENCH), str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


@pytest.fixture
def good_sdf(tmp_path, home):
    status, line = check(home, tmp_path / "good")
    assert status == 0, line
    return tmp_path / "good" / "pipe4.sdf"


@built
def test_the_routed_block_passes(tmp_path, home):
    status, line = check(home, tmp_path / "run")
    assert status == 0, line
    assert re.fullmatch(r"pipe4 bench PASS: 24 tokens sent and received in \d+ steps", line), line


@built
def test_a_lost_token_fails(tmp_path, home):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, LOST_TOKEN)))
    assert status == 1
    found = re.fullmatch(r"pipe4 bench FAIL: tokens sent 24, received (\d+)", line)
    assert found and int(found.group(1)) < 24, line


@built
@pytest.mark.parametrize("bug", [STAGE_NOT_RESET, NEVER_RESET])
def test_a_node_left_unknown_after_reset_fails(tmp_path, home, bug):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, bug)))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: X on a port at step "), line


@built
def test_a_stalled_stream_fails_at_the_time_out(tmp_path, home):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, STALLED)))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: time-out after 20000 steps"), line


@built
@pytest.mark.parametrize("option, name", [
    ("--netlist", "routed netlist"),
    ("--spef", "SPEF"),
    ("--sdf", "SDF"),
    ("--bench", "testbench"),
])
def test_a_missing_input_fails(tmp_path, home, option, name):
    status, line = check(home, tmp_path / "run", option, str(tmp_path / "missing"))
    assert status == 1
    assert line.startswith(f"pipe4 bench FAIL: no {name} "), line


@built
def test_a_garbled_netlist_fails(tmp_path, home):
    text = NETLIST.read_text()
    garbled = tmp_path / "6_final.v"
    garbled.write_text(text[:len(text) // 2])
    status, line = check(home, tmp_path / "run", "--netlist", str(garbled))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: "), line


@built
@pytest.mark.parametrize("garble, message", [
    (lambda text: text[:len(text) // 2], "unbalanced parentheses"),
    (lambda text: re.sub(r" \(CELL\s+\(CELLTYPE \"c2r_1\"\)\s+\(INSTANCE stage2\).*?\n \)\n", "", text,
                         flags=re.DOTALL), "no delays for stage2"),
    (lambda text: text.replace('(DESIGN "pipe4")', '(DESIGN "other")'), "not an SDF of pipe4"),
    (lambda text: re.sub(r"\(IOPATH A X \([^()]*\) \([^()]*\)\)", "(IOPATH A X (0.000:0.000:0.000) (0.000:0.000:0.000))",
                         text, count=1), "no delay from A to X"),
])
def test_a_garbled_sdf_fails(tmp_path, home, good_sdf, garble, message):
    text = good_sdf.read_text()
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(garble(text))
    assert garbled.read_text() != text
    status, line = check(home, tmp_path / "run", "--sdf", str(garbled))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: ") and message in line, line


@built
def test_a_missing_tool_fails(tmp_path, home):
    status, line = check(home, tmp_path / "run", path=str(Path(sys.executable).parent))
    assert status == 1
    assert line == "pipe4 bench FAIL: sta is not on the PATH", line


SDF_HEAD = '(DELAYFILE\n (DESIGN "pipe4")\n (CELL\n  (CELLTYPE "c2r_1")\n  (INSTANCE stage0)\n  (DELAY\n   (ABSOLUTE\n'
SDF_TAIL = '   )\n  )\n )\n)\n'


def merged(tmp_path, entries):
    source = tmp_path / "source.sdf"
    source.write_text(SDF_HEAD + entries + SDF_TAIL)
    return unconditional(source, tmp_path / "merged.sdf").read_text()


def test_conditional_delays_merge_into_one_path(tmp_path):
    text = merged(tmp_path, "    (COND B == 1'b0\n     (IOPATH A Q () (0.2:0.3:0.4)))\n"
                            "    (COND B == 1'b1\n     (IOPATH A Q (0.1:0.2:0.3)))\n")
    assert "COND" not in text
    assert re.findall(r"\(IOPATH.*", text) == ["(IOPATH A Q (0.1:0.2:0.3) (0.2:0.3:0.4))"]


def test_a_clear_arc_keeps_its_fall(tmp_path):
    text = merged(tmp_path, "    (IOPATH RESET_B Q () (0.1:0.1:0.2))\n"
                            "    (COND A == 1'b1 && B == 1'b1\n     (IOPATH RESET_B Q (0.3:0.3:0.3)))\n")
    assert re.findall(r"\(IOPATH.*", text) == ["(IOPATH RESET_B Q (0.3:0.3:0.3) (0.1:0.1:0.2))"]


def test_the_latest_of_several_conditions_is_kept(tmp_path):
    text = merged(tmp_path, "    (COND B == 1'b1\n     (IOPATH A Q (0.1:0.2:0.3) (0.1:0.1:0.1)))\n"
                            "    (COND B == 1'b0\n     (IOPATH A Q (0.1:0.2:0.5) (0.1:0.1:0.05)))\n")
    assert re.findall(r"\(IOPATH.*", text) == ["(IOPATH A Q (0.1:0.2:0.5) (0.1:0.1:0.1))"]


def test_an_unconditional_path_is_left_alone(tmp_path):
    entries = "    (IOPATH A X (0.1:0.1:0.1) (0.2:0.2:0.2))\n"
    assert merged(tmp_path, entries) == SDF_HEAD + entries + SDF_TAIL


def test_an_unreadable_conditional_delay_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the delay"):
        merged(tmp_path, "    (COND B == 1'b1\n     (IOPATH A Q (0.1:x:0.3)))\n")
