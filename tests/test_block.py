import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from plmuller.block.bench import BenchError, simulate, unconditional

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "block" / "pipe4_tb.v"
NETLIST = ROOT / "build" / "block" / "6_final.v"

built = pytest.mark.built

LOST_TOKEN = """\
Deliberate test bug: a client granted while in_ack is still high from the other client's token
releases at once, so its cycle makes no token.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -153,7 +153,7 @@
 \t\t\t\t\t// other client's token must fall first
 \t\t\t\t\tWAIT_GRANT:
 \t\t\t\t\t\tif (grant[i] === 1'b1) begin
-\t\t\t\t\t\t\tphase[i] = WAIT_TOKEN;
+\t\t\t\t\t\t\tphase[i] = in_ack === 1'b1 ? HOLD : WAIT_TOKEN;
 \t\t\t\t\t\t\tfallen[i] = in_ack === 1'b0;
 \t\t\t\t\t\tend
 \t\t\t\t\tWAIT_TOKEN:
"""

STAGE_NOT_RESET = """\
Deliberate test bug: reset never reaches the third stage, whose node stays unknown.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -106,6 +106,7 @@
 \tinitial begin
 \t\tseed = SEED;
 \t\t{req, out_ack0, out_ack1, reset_b} = 5'b00000;
+\t\tforce dut.stage2.RESET_B = 1'b1;
 \t\t{step, sent, received, last_change} = 0;
 \t\t{ack0_wait, ack1_wait, near} = 0;
 \t\tclosest = -1;
"""

NEVER_RESET = """\
Deliberate test bug: reset is never asserted, so every stage starts unknown.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -105,7 +105,7 @@
 
 \tinitial begin
 \t\tseed = SEED;
-\t\t{req, out_ack0, out_ack1, reset_b} = 5'b00000;
+\t\t{req, out_ack0, out_ack1, reset_b} = 5'b00001;
 \t\t{step, sent, received, last_change} = 0;
 \t\t{ack0_wait, ack1_wait, near} = 0;
 \t\tclosest = -1;
"""

STALLED = """\
Deliberate test bug: the second consumer never acknowledges, so the stream stalls.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -198,7 +198,7 @@
 \t\t\telse if (ack1_wait < ACK1_STEPS)
 \t\t\t\tack1_wait = ack1_wait + 1;
 \t\t\telse begin
-\t\t\t\tout_ack1 = out_req;
+\t\t\t\tout_ack1 = out_ack1;
 \t\t\t\tack1_wait = 0;
 \t\t\tend
 
"""

GRANTS_TIED = """\
Deliberate test bug: the arbiter's second grant is tied to its first, as in the fault
mutex_1_grants_tied.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -106,6 +106,7 @@
 \tinitial begin
 \t\tseed = SEED;
 \t\t{req, out_ack0, out_ack1, reset_b} = 5'b00000;
+\t\tforce dut.arbiter.G2 = dut.arbiter.G1;
 \t\t{step, sent, received, last_change} = 0;
 \t\t{ack0_wait, ack1_wait, near} = 0;
 \t\tclosest = -1;
"""

NO_NEAR_REQUESTS = """\
Deliberate test bug: no client follows the other, and only requests within 10 steps count as
near-simultaneous, while the closest pair left is 13 steps apart.
--- pipe4_tb.v
+++ pipe4_tb.v
@@ -15,11 +15,11 @@
 
 \t// a client that has released its request follows the other client's next request in this
 \t// share of cycles, 0 to 5, 50 or 500 steps after it, one of the three spreads at random
-\tparameter FOLLOW_PERCENT = 75;
+\tparameter FOLLOW_PERCENT = 0;
 
 \t// a request that rises this close after the other, while the other is still high, is
 \t// counted as near-simultaneous
-\tparameter NEAR_STEPS = 500;
+\tparameter NEAR_STEPS = 10;
 
 \t// consumer delays in steps; the consumers are slower than the clients, so the pipeline
 \t// fills and both clients often wait on the arbiter together
"""

# an SDF that annotates nothing, for a netlist without cells
EMPTY_SDF = '(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "pipe4")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE "pipe4")\n  (INSTANCE)\n )\n)\n'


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
    found = re.fullmatch(r"pipe4 bench PASS: client cycles 32 and 32, 128 tokens sent and received, "
                         r"(\d+) near-simultaneous requests, the closest (\d+) ps apart, in \d+ steps", line)
    assert found and int(found.group(1)) > 0 and int(found.group(2)) <= 5, line


@built
def test_a_lost_token_fails(tmp_path, home):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, LOST_TOKEN)))
    assert status == 1
    found = re.fullmatch(r"pipe4 bench FAIL: client cycles 32 and 32 give 128 tokens, in_ack took (\d+), "
                         r"out_req gave \d+", line)
    assert found and int(found.group(1)) < 128, line


@built
def test_grants_high_together_fail(tmp_path, home):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, GRANTS_TIED)))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: grant0 and grant1 both high at "), line


@built
def test_a_stream_without_near_simultaneous_requests_fails(tmp_path, home):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, NO_NEAR_REQUESTS)))
    assert status == 1
    assert line == "pipe4 bench FAIL: no near-simultaneous requests in client cycles 32 and 32", line


@built
@pytest.mark.parametrize("bug", [STAGE_NOT_RESET, NEVER_RESET])
def test_a_node_left_unknown_after_reset_fails(tmp_path, home, bug):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, bug)))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: X on a port at "), line


@built
def test_a_stalled_stream_fails_at_the_time_out(tmp_path, home):
    status, line = check(home, tmp_path / "run", "--bench", str(patched(tmp_path, STALLED)))
    assert status == 1
    assert line.startswith("pipe4 bench FAIL: time-out after 600000 steps"), line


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


def test_an_overlap_of_the_grants_is_read_as_a_fail(tmp_path):
    sdf = tmp_path / "empty.sdf"
    sdf.write_text(EMPTY_SDF)
    passed, message = simulate(BENCH, ROOT / "tests" / "cases" / "pipe4_grants_overlap.v", sdf, [], tmp_path)
    assert not passed
    assert message.startswith("grant0 and grant1 both high at "), message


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


def test_a_condition_of_several_terms_merges_too(tmp_path):
    text = merged(tmp_path, "    (COND A == 1'b1 && B == 1'b1\n     (IOPATH RESET_B Q (0.3:0.3:0.3)))\n"
                            "    (COND (A == 1'b0 && B == 1'b1) || (A == 1'b1 && B == 1'b0)\n"
                            "     (IOPATH RESET_B Q () (0.1:0.1:0.2)))\n"
                            "    (COND A == 1'b1 && B == 1'b1\n     (IOPATH RESET_B Q () (0.1:0.1:0.1)))\n")
    assert "COND" not in text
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
