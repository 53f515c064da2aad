import math

import pytest

from plmuller.char.corners import corner
from plmuller.circuits import cell
from plmuller.study import mutex
from plmuller.study.mutex import Balance, MutexError, Plan, Point

TYPICAL = "typ_1p20V_25C"


# bisection

def threshold(balance):
    return lambda skew: 1 if skew > balance else 2


def test_bisection_stops_under_one_fs():
    found = mutex.bisect(threshold(123.456e-15))
    assert found.low <= 123.456e-15 <= found.high
    assert found.high - found.low < 1e-15
    # the step before was still at or above the resolution
    assert 2 * (found.high - found.low) >= 1e-15
    assert abs(found.skew - 123.456e-15) < 0.5e-15
    # 40 ps halved to under 1 fs: 16 halvings after the two ends
    assert found.count == 2 + 16


def test_bisection_goes_on_at_a_bracket_of_one_fs():
    # a bracket of exactly the resolution is halved once more
    found = mutex.bisect(threshold(0.3e-15), bracket=0.5e-15, centre=0.0)
    assert found.count == 3
    assert found.high - found.low == 0.5e-15


def test_bisection_widens_a_bracket_that_does_not_straddle():
    found = mutex.bisect(threshold(-100e-12))
    centre = mutex.CENTRE
    assert found.skews[:4] == (centre - 20e-12, centre + 20e-12, (centre - 20e-12) * 10, (centre + 20e-12) * 10)
    assert found.low <= -100e-12 <= found.high


def test_bisection_fails_after_the_fixed_widenings():
    asked = []

    def decide(skew):
        asked.append(skew)
        return 1

    with pytest.raises(MutexError, match="both ends"):
        mutex.bisect(decide)
    assert len(asked) == 2 + 2 * mutex.WIDENINGS
    assert max(asked) == pytest.approx(2e-9)


def test_bisection_straddles_on_the_last_widening():
    found = mutex.bisect(threshold(1.9e-9))
    assert found.low <= 1.9e-9 <= found.high


def test_bisection_just_past_the_last_widening_fails():
    with pytest.raises(MutexError, match="both ends"):
        mutex.bisect(threshold(2.1e-9))


@pytest.mark.parametrize("winner", [0, 3])
def test_bisection_fails_on_an_undecided_point(winner):
    with pytest.raises(MutexError, match="winner"):
        mutex.bisect(lambda skew: winner if abs(skew) < 1e-12 else threshold(0)(skew))


# exclusion

def point(offset, level=0.0, tres=300e-12, winner=1):
    return Point(offset, offset, winner, tres, level, True)


def test_overlap_takes_the_worst_in_both_orders():
    low, high = point(1e-12, 0.2), point(-1e-15, 7.5)
    assert mutex.overlap([low, high]) == (7.5, -1e-15)
    assert mutex.overlap([high, low]) == (7.5, -1e-15)


def test_worst_sample_in_both_orders():
    assert mutex.worst_sample([(1, 0.3), (2, 12.0)]) == (2, 12.0)
    assert mutex.worst_sample([(2, 12.0), (1, 0.3)]) == (2, 12.0)


def test_no_exclusion_point_or_sample_fails():
    with pytest.raises(MutexError):
        mutex.overlap([])
    with pytest.raises(MutexError):
        mutex.worst_sample([])


@pytest.mark.parametrize("level, passes", [(10.0, True), (10.01, False), (9.99, True)])
def test_exclusion_limit(level, passes):
    assert mutex.exclusive(level) is passes


# keep rule, window, fit

@pytest.mark.parametrize("share, kept", [(0.019, True), (0.021, False), (-0.019, True), (-0.021, False)])
def test_keep_rule(share, kept):
    coarse = point(1e-13, tres=400e-12)
    fine = point(1e-13, tres=400e-12 * (1 + share))
    assert mutex.kept(coarse, fine) is kept


def test_keep_rule_drops_a_changed_winner():
    assert not mutex.kept(point(1e-15, winner=1), point(1e-15, winner=2))


def points_at(distances):
    return [point(distance) for distance in distances]


def test_window_needs_six_points():
    inside = [1e-15, -1e-15, 1e-14, -1e-14, 1e-13]
    with pytest.raises(MutexError, match="5 kept points"):
        mutex.window(points_at(inside))
    assert len(mutex.window(points_at(inside + [-1e-13]))) == 6


def test_window_ends_at_half_the_ramp():
    inside = [1e-15, -1e-15, 1e-14, -1e-14, 1e-13]
    assert mutex.SPAN == pytest.approx(10e-12)
    assert len(mutex.window(points_at(inside + [10e-12]))) == 6
    with pytest.raises(MutexError):
        mutex.window(points_at(inside + [10.001e-12]))


def test_fit_recovers_a_known_slope():
    tau, at_one_ps = 40e-12, 300e-12
    found = [Point(d, d, 1, at_one_ps + tau * math.log(1e-12 / abs(d)), 0.0)
             for d in (1e-15, -1.78e-15, 3.16e-15, -1e-14, 1e-13, -1.78e-12)]
    fit = mutex.fit(found)
    assert fit.tau == pytest.approx(tau, rel=1e-9)
    assert fit.intercept == pytest.approx(at_one_ps, rel=1e-9)
    assert fit.residual == pytest.approx(0, abs=1e-18)
    assert (fit.nearest, fit.farthest, fit.count) == (1e-15, 1.78e-12, 6)


@pytest.mark.parametrize("later", [-1, 1])
def test_fit_gives_each_side_its_own_line(later):
    # one side 50 ps later than the other, as a loaded grant makes it: one slope, two intercepts
    tau, at_one_ps = 40e-12, 300e-12
    found = [Point(d, d, 1, at_one_ps + (50e-12 if (d > 0) == (later > 0) else 0) + tau * math.log(1e-12 / abs(d)),
                   0.0) for d in (1e-15, -1.78e-15, 3.16e-15, -1e-14, 1e-13, -1.78e-12, 5.6e-13)]
    fit = mutex.fit(found)
    assert fit.tau == pytest.approx(tau, rel=1e-9)
    assert fit.residual == pytest.approx(0, abs=1e-15)
    below, above = fit.intercepts
    assert (above - below) * later == pytest.approx(50e-12, rel=1e-9)
    assert fit.intercept == pytest.approx(at_one_ps + 50e-12, rel=1e-9)


def test_fit_with_one_skew_a_side_fails():
    with pytest.raises(MutexError, match="two distinct skews"):
        mutex.fit([Point(1e-15, 1e-15, 1, 3e-10, 0.0), Point(-1e-14, -1e-14, 1, 3e-10, 0.0)])


def test_tau_of_keeps_then_windows():
    tau = 30e-12
    sweep = []
    for d in mutex.SWEEP:
        time = 200e-12 + tau * math.log(1e-12 / abs(d))
        sweep.append((Point(d, d, 1, time, 0.0), Point(d, d, 1, time * (1.03 if abs(d) < 2e-15 else 1.001), 0.0)))
    fit, survivors = mutex.tau_of(sweep)
    assert fit.tau == pytest.approx(tau)
    # the four skews of 1 and 1.78 fs move by 3% and drop out of 50; 17 skews a side lie within
    # 10 ps, the sweep's own 10 ps point among them
    assert survivors == 46
    assert fit.count == 30


# second method

def test_growth_recovers_a_known_tau():
    tau = 25e-12
    times = [100e-12 + tau * math.log(level / 1e-3) for level in mutex.LEVELS]
    assert mutex.growth(times) == pytest.approx(tau)


def test_growth_that_does_not_grow_in_turn_fails():
    times = [100e-12 + 1e-12 * i for i in range(len(mutex.LEVELS))]
    times[3], times[4] = times[4], times[3]
    with pytest.raises(MutexError):
        mutex.growth(times)
    with pytest.raises(MutexError):
        mutex.growth(times[:-1])


def second_values(vn1=0.59, vn2=0.59, d0=4e-6, tau=25e-12):
    values = {"vn1": vn1, "vn2": vn2, "d0": d0}
    values.update({f"c{i}": 100e-12 + tau * math.log(level / 1e-3) for i, level in enumerate(mutex.LEVELS)})
    return values


def test_second_method_checks_its_start():
    assert mutex.second_tau(second_values(), 1.2) == pytest.approx(25e-12)
    with pytest.raises(MutexError, match="not metastable"):
        mutex.second_tau(second_values(vn1=1.2, vn2=0.0), 1.2)
    with pytest.raises(MutexError, match="start"):
        mutex.second_tau(second_values(d0=1.5e-3), 1.2)


@pytest.mark.parametrize("ratio, agrees", [(1.199, True), (1.201, False), (0.801, True), (0.799, False)])
def test_agreement_both_sides(ratio, agrees):
    assert mutex.agree(ratio * 40e-12, 40e-12) is agrees


# energy

def test_energy_needs_a_whole_cycle():
    good = {"energy": 20e-15, "g1": 1.19, "g1end": 1e-5, "g2": 1e-4}
    assert mutex.energy_of(good, 1.2) == 20e-15
    for change in ({"g1": 0.3}, {"g1end": 0.5}, {"g2": 0.2}, {"energy": -1e-15}):
        with pytest.raises(MutexError):
            mutex.energy_of({**good, **change}, 1.2)


# the deck's log, written as ngspice writes it

def word(value):
    return f"{value:G}"


def transient(tag, skew, winner, tres=300e-12, level=0.1, handed=0):
    whole, part = mutex.skew_parts(skew)
    values = [word(whole), word(part), word(winner), word(tres), word(level), word(handed)]
    return [f"@begin {tag}", "Initial Transient Solution", f"@point {tag} {' '.join(values)}"]


def synthetic_log(balance, plan, winner_at=None):
    lines = ["Circuit: mutex bench"]
    decide = winner_at or threshold(balance)
    found = mutex.bisect(decide)
    tag = 0
    for skew in found.skews:
        lines += transient(tag, skew, decide(skew))
        tag += 1
    for offset in plan.exclusion:
        lines += transient(tag, found.skew + offset, decide(found.skew + offset), handed=1)
        tag += 1
    for offset in plan.sweep:
        for _ in range(2):
            lines += transient(tag, found.skew + offset, decide(found.skew + offset))
            tag += 1
    return "\n".join(lines + ["ngspice-45 done"]) + "\n", found


def test_read_replays_the_bisection():
    log, found = synthetic_log(-307.5e-15, Plan())
    run = mutex.read(log, Plan())
    assert run.balance.skew == found.skew
    assert len(run.exclusion) == 13
    assert run.transients == found.count + 13


def test_read_fails_on_a_missing_point():
    log, _ = synthetic_log(10e-15, Plan())
    lines = log.splitlines()
    cut = lines.index("@begin 25")
    with pytest.raises(MutexError, match="points"):
        mutex.read("\n".join(lines[:cut] + lines[cut + 3:]), Plan())


def test_read_fails_on_a_failed_measurement():
    log, _ = synthetic_log(10e-15, Plan())
    log = log.replace("@begin 22\n", "@begin 22\nmeas tran tg1 failed!\n")
    with pytest.raises(MutexError, match="failed"):
        mutex.read(log, Plan())


@pytest.mark.parametrize("text", ["stepping failed", "Error: no such vector", "timestep too small",
                                  "Transient op"])
def test_read_fails_on_any_failure_in_a_bisection_point(text):
    log, _ = synthetic_log(10e-15, Plan())
    log = log.replace("@begin 3\n", f"@begin 3\n{text}\n")
    with pytest.raises(MutexError):
        mutex.read(log, Plan())


def test_read_fails_on_a_garbled_value():
    log, _ = synthetic_log(10e-15, Plan())
    lines = log.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("@point 30 "))
    lines[index] = lines[index].rsplit(" ", 1)[0] + " 1.0.0"
    with pytest.raises(MutexError, match="unreadable"):
        mutex.read("\n".join(lines), Plan())


def test_read_fails_where_the_deck_ran_another_skew():
    log, _ = synthetic_log(10e-15, Plan())
    lines = log.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("@point 5 "))
    words = lines[index].split()
    words[2] = word(float(words[2]) + 1)
    lines[index] = " ".join(words)
    with pytest.raises(MutexError, match="was due"):
        mutex.read("\n".join(lines), Plan())


def test_read_fails_on_an_undecided_point():
    log, _ = synthetic_log(10e-15, Plan())
    lines = log.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("@point 7 "))
    words = lines[index].split()
    words[4] = "0"
    lines[index] = " ".join(words)
    with pytest.raises(MutexError, match="no grant"):
        mutex.read("\n".join(lines[:index + 1]), Plan())


def test_read_fails_on_a_grant_not_handed_over():
    log, found = synthetic_log(10e-15, Plan())
    tag = found.count + 4
    lines = log.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(f"@point {tag} "))
    lines[index] = lines[index][:-1] + "0"
    with pytest.raises(MutexError, match="handed|given"):
        mutex.read("\n".join(lines), Plan())


def test_read_fails_on_an_empty_log():
    with pytest.raises(MutexError):
        mutex.read("", Plan())


# samples, subjects and the bench's set-up

HEADER = """* slow_1p08V_125C
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_typ
.option seed=1
.temp 125
"""


def test_sample_header_takes_the_mismatch_sections_and_the_seed():
    text = mutex.sample_header(HEADER, 7)
    assert "mos_ss_mismatch" in text and " mos_ss\n" not in text
    assert text.count("mos_ss_mismatch") == 2
    # as signoff's own samples take them at the typical corner
    assert "res_typ_mismatch\n" in text
    assert ".option seed=7" in text and "seed=1" not in text
    assert mutex.sample_header(text, 7) == text


def test_sample_header_keeps_the_other_options_and_sections():
    text = mutex.sample_header(HEADER.replace(".option seed=1", ".option seed=1 reltol=1e-4")
                               + ".lib /kit/cornerDIO.lib dio_ss\n", 12)
    assert ".option seed=12 reltol=1e-4" in text
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text


def test_sample_header_without_a_mos_section_fails():
    with pytest.raises(MutexError):
        mutex.sample_header("* nothing\n.temp 25\n", 1)


def test_own_netlist_with_other_ports_fails(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt mutex_1 R1 R2 G1 VDD VSS\n.ends\n")
    with pytest.raises(MutexError, match="ports"):
        mutex.own(path)
    with pytest.raises(MutexError, match="no netlist"):
        mutex.own(tmp_path / "missing.sp")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MutexError, match="signoff"):
        mutex.bench("mutex_1")


def test_deck_holds_every_point(tmp_path, monkeypatch):
    subject = mutex.own(mutex.write_schematic(cell("mutex_1"), tmp_path))
    text = mutex.render(subject, corner(TYPICAL), Plan(sweep=mutex.SWEEP, second=True, energy=True))
    assert text.count('echo "@point') == 5 + len(mutex.EXCLUSION) + 2 * len(mutex.SWEEP) + 1 + 2
    assert ".ic v(xdut.n1)" in text
    assert "tran 2e-12" in text and "tran 2e-13" in text
    assert "<" not in text.split(".control")[1]


def test_latch_columns():
    assert mutex.latch_columns(0.42, 0.42) == 4
    assert mutex.latch_columns(0.96, 1.24) == 4
    assert mutex.latch_columns(0.97, 0.42) == 8


def test_hand_check_log_missing_or_garbled_fails():
    devices = mutex.hand_devices(cell("mutex_1"))
    lines = ["@hand latch n1 0.59", "@hand latch n2 0.59"]
    lines += [f"@hand {device.name} gm 6e-05" for device in devices["pair"]]
    lines += [f"@hand {device.name} {name} 1e-16" for device in devices["touching"] for name in mutex.CAPACITANCES]
    tau, capacitance, gm = mutex.hand_tau("\n".join(lines), devices, 1.2)
    assert tau == pytest.approx(capacitance / gm)
    with pytest.raises(MutexError, match="lacks"):
        mutex.hand_tau("\n".join(lines[:-1]), devices, 1.2)
    with pytest.raises(MutexError):
        mutex.hand_tau("\n".join(lines[:-1] + [lines[-1].rsplit(" ", 1)[0] + " nan"]), devices, 1.2)
    with pytest.raises(MutexError, match="metastable"):
        mutex.hand_tau("\n".join(["@hand latch n1 1.2", "@hand latch n2 0.0"] + lines[2:]), devices, 1.2)


# the hand check against the fit, on the schematic at the typical corner

@pytest.mark.built
def test_hand_check_within_a_factor_of_two_of_the_fit(tmp_path):
    described = cell("mutex_1")
    typical = corner(TYPICAL)
    subject = mutex.own(mutex.write_schematic(described, tmp_path))
    result = mutex.measure(subject, typical, Plan(sweep=mutex.SWEEP, second=True), tmp_path / "run")
    assert result.fit is not None, result.reason
    tau, _, _ = mutex.hand(described, typical, tmp_path / "hand")
    assert 0.5 < tau / result.fit.tau < 2


def ends_log(first, second, probe=None):
    # the two ends of the bracket, each (winner, level), and the probe's exclusion levels, as
    # the deck logs them when an end is undecided
    lines = ["Circuit: mutex bench"]
    for tag, ((winner, level), skew) in enumerate(zip((first, second),
                                                      (mutex.CENTRE - mutex.BRACKET, mutex.CENTRE + mutex.BRACKET))):
        whole, part = mutex.skew_parts(skew)
        lines += [f"@begin {tag}", f"@point {tag} {word(whole)} {word(part)} {winner} 3E-10 {level} 0"]
    levels = probe if probe is not None else [0.1] * len(mutex.EXCLUSION)
    for tag, (offset, level) in enumerate(zip(mutex.EXCLUSION, levels), 2):
        whole, part = mutex.skew_parts(mutex.CENTRE + offset)
        lines += [f"@begin {tag}", f"@point {tag} {word(whole)} {word(part)} 1 3E-10 {level} 1"]
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


@pytest.mark.parametrize("first, second", [((3, 87.5), (2, 0.1)), ((2, 0.1), (3, 87.5))])
def test_read_names_both_grants_with_their_level(first, second):
    with pytest.raises(mutex.Undecided, match="both grants") as caught:
        mutex.read(ends_log(first, second), Plan())
    assert caught.value.level == 87.5 and caught.value.both


@pytest.mark.parametrize("first, second", [((0, 0.0), (1, 0.1)), ((2, 0.1), (0, 0.0))])
def test_a_probe_past_the_limit_outweighs_no_grant_at_an_end(first, second):
    # a cell whose grants are joined: one side's win raises both, the other's none, and the
    # bisection's ends stop at the first grant, so the probe shows the overlap
    levels = [0.1] * len(mutex.EXCLUSION)
    levels[3] = 99.0
    with pytest.raises(mutex.Undecided) as caught:
        mutex.read(ends_log(first, second, levels), Plan())
    assert caught.value.both and caught.value.level == 99.0


@pytest.mark.parametrize("level, both", [(9.99, False), (10.0, True)])
def test_probe_level_at_the_limit(level, both):
    levels = [0.1] * len(mutex.EXCLUSION)
    levels[-1] = level
    with pytest.raises(mutex.Undecided) as caught:
        mutex.read(ends_log((0, 0.0), (1, 0.1), levels), Plan())
    assert caught.value.both == both


@pytest.mark.parametrize("first, second", [((0, 0.0), (1, 0.1)), ((2, 0.1), (0, 0.0))])
def test_no_grant_at_one_end_fails_without_a_figure(first, second):
    with pytest.raises(mutex.Undecided, match="no grant") as caught:
        mutex.read(ends_log(first, second), Plan())
    assert not caught.value.both


def test_an_end_alone_in_the_log_fails():
    text = ends_log((3, 90.0), (1, 0.1))
    cut = text.index("@begin 1")
    with pytest.raises(MutexError, match="after 1 points"):
        mutex.read(text[:cut], Plan())


def test_a_probe_short_of_a_point_fails():
    text = ends_log((0, 0.0), (1, 0.1))
    cut = text.index(f"@begin {1 + len(mutex.EXCLUSION)}")
    with pytest.raises(MutexError, match="probe"):
        mutex.read(text[:cut], Plan())


# the bench's figures, with the simulations stood in for

def fake_result(level, balance=0.0):
    run = mutex.Run(Balance(balance, balance - 0.4e-15, balance + 0.4e-15, 2, 1, (0.0,) * 19), [], [],
                    transients=32, cpu=6.0)
    return mutex.Result("mutex_1", corner(TYPICAL), run, level=level)


def signoff_environment(monkeypatch, tmp_path, name, seed=""):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = mutex.write_schematic(cell("mutex_1"), tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", name)
    if seed:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    else:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def test_seeded_bench_prints_overlap_and_balance(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, TYPICAL, "3")
    plans = []

    def measured(subject, corner, plan, *args, **kwargs):
        plans.append(plan)
        result = fake_result(0.2, 12e-15)
        result.run.step = plan.step
        return result

    monkeypatch.setattr(mutex, "measure", measured)
    lines, reasons, count, processes, _ = mutex.bench("mutex_1")
    assert lines == ["mutex_1_overlap_pct = 0.2", "mutex_1_balance_fs = 12.0000", "mutex_1_step_ps = 10"]
    assert [plan.step for plan in plans] == [mutex.SAMPLE_STEP]
    assert (reasons, count, processes) == ([], 32, 1)


@pytest.mark.parametrize("nominal, sampled", [(0.3, 12.0), (12.0, 0.3)])
def test_bench_at_a_corner_without_signoff_samples_prints_the_worst(monkeypatch, tmp_path, nominal, sampled):
    signoff_environment(monkeypatch, tmp_path, "slow_1p08V_125C")
    monkeypatch.setattr(mutex, "measure", lambda *args, **kwargs: fake_result(nominal))
    found = {seed: fake_result(sampled if seed == 2 else 0.1, seed * 1e-15) for seed in range(1, 31)}
    monkeypatch.setattr(mutex, "samples", lambda *args, **kwargs: found)
    lines, _, count, processes, _ = mutex.bench("mutex_1")
    assert lines[0] == "mutex_1_overlap_pct = 12"
    assert "mutex_1_balance_least_fs = 1.0000" in lines
    assert "mutex_1_balance_greatest_fs = 30.0000" in lines
    assert (count, processes) == (31 * 32, 31)


def test_bench_prints_the_level_of_both_grants(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, TYPICAL, "1")

    def both(*args, **kwargs):
        raise mutex.Undecided("both grants rose", 61.0, both=True)

    monkeypatch.setattr(mutex, "measure", both)
    lines, reasons, _, _, _ = mutex.bench("mutex_1")
    # the figure fails the row, and the run itself has not failed
    assert lines == ["mutex_1_overlap_pct = 61"]
    assert reasons == []


def test_bench_with_no_grant_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, TYPICAL, "1")

    def none(*args, **kwargs):
        raise mutex.Undecided("no grant within 5 ns", 0.1)

    monkeypatch.setattr(mutex, "measure", none)
    lines, reasons, _, _, _ = mutex.bench("mutex_1")
    # a run that granted nobody has no overlap to give
    assert lines == []
    assert reasons == ["no grant within 5 ns"]


@pytest.mark.parametrize("past", [1, 5])
def test_samples_stop_at_the_first_past_the_limit(monkeypatch, tmp_path, past):
    levels = {seed: 0.2 for seed in range(1, 31)}
    levels[past] = 10.5
    monkeypatch.setattr(mutex, "measure", lambda subject, corner, plan, folder, header, program:
                        fake_result(levels[int(folder.parent.name.split("_")[1])]))
    subject = mutex.own(mutex.write_schematic(cell("mutex_1"), tmp_path))
    found = mutex.samples(subject, corner("slow_1p08V_125C"), HEADER, tmp_path, pool_size=1)
    assert max(found) == past
    assert mutex.worst_sample([(seed, each.level) for seed, each in found.items()]) == (past, 10.5)
    assert ".option seed=1" in (tmp_path / "sample_01" / "header.spice").read_text()
    assert "mos_ss_mismatch" in (tmp_path / "sample_01" / "header.spice").read_text()


@pytest.mark.parametrize("seed, grant", [(0, "G1"), (1, "G1"), (2, "G2"), (29, "G1"), (30, "G2")])
def test_one_grant_takes_its_load_limit(tmp_path, seed, grant):
    subject = mutex.loaded(mutex.own(mutex.write_schematic(cell("mutex_1"), tmp_path)), seed)
    assert subject.loads == ((grant, cell("mutex_1").loads[grant] * 1e-12),)
    text = mutex.render(subject, corner(TYPICAL), Plan())
    assert f"Cload_{grant.lower()} {grant} VSS {cell('mutex_1').loads[grant] * 1e-12!r}" in text


def test_the_kit_mutex_takes_no_load():
    subject = mutex.Subject("kit_mutex", "", "R1 R2 n1 n2 VDD VSS kit_mutex", ("n1", "n2"), ("a", "b"))
    assert mutex.loaded(subject).loads == ()


def test_a_garbled_seed_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, TYPICAL, "three")
    with pytest.raises(MutexError, match="whole number"):
        mutex.bench("mutex_1")


def study_result(tau, energy):
    found = fake_result(0.1)
    found.fit = mutex.Fit(tau, (300e-12, 310e-12), 1e-12, 1e-15, 2e-12, 10)
    found.energy = energy
    return found


@pytest.mark.parametrize("first, second", [((40e-12, 20e-15), (50e-12, 19e-15)), ((50e-12, 19e-15), (40e-12, 20e-15))])
def test_study_choice_names_the_least_product(first, second):
    results = {(0.42, 0.42, TYPICAL): study_result(*first), (0.64, 0.64, TYPICAL): study_result(*second),
               (0.42, 0.42, "slow_1p08V_125C"): study_result(1e-12, 1e-15)}
    text = mutex.choice(results)
    best = "0.42/0.42" if first[0] * first[1] < second[0] * second[1] else "0.64/0.64"
    assert f"is 800 fJ ps, at {best} um" in text
    assert "takes 0.42/0.42 um" in text


def test_study_choice_without_the_description_point_fails():
    with pytest.raises(MutexError, match="not a point"):
        mutex.choice({(0.64, 0.64, TYPICAL): study_result(40e-12, 20e-15)})


def test_read_takes_the_points_after_the_sweep_with_their_own_counts():
    # the energy and second-method points give other counts of values than a transient's
    plan = Plan(energy=True)
    log, found = synthetic_log(10e-15, plan)
    tag = found.count + len(plan.exclusion)
    lines = log.splitlines()[:-1] + [f"@begin {tag}", f"@point {tag} 1e-14 2e-10 1e-10 2e-10", "ngspice-45 done"]
    run = mutex.read("\n".join(lines) + "\n", plan)
    assert run.energy is not None
    assert run.balance.skew == found.skew


# the tau file that mutex_1's datasheet reads

def kit_results(agreed=True, loads=()):
    from plmuller.char.corners import corners
    found = {}
    for k, each in enumerate(corners()):
        result = study_result((40 + 10 * k) * 1e-12, 20e-15)
        result.corner = each
        result.tau_second = (41 + 10 * k) * 1e-12
        result.agreed = agreed
        result.loads = loads
        found[("mutex_1", each.name)] = result
        found[("kit_mutex", each.name)] = study_result(20e-12, 8e-15)
    return found


def test_the_tau_file_reads_back_through_the_datasheet(tmp_path):
    from plmuller.char.corners import corners
    from plmuller.views.datasheet import read_tau
    path = tmp_path / "kit.toml"
    path.write_text(mutex.tau_file(kit_results(loads=(("G1", 10e-15),)), "0123456789ab"))
    assert path.read_text().splitlines()[0] == "# written by python -m plmuller.study.mutex --kit"
    names = [each.name for each in corners()]
    tau = read_tau(path, names)
    assert (tau["commit"], tau["loads"]) == ("0123456789ab", {"G1": pytest.approx(10.0)})
    assert [row["tau_sweep_ps"] for row in tau["rows"]] == pytest.approx([40.0, 50.0, 60.0])
    assert [row["tau_second_ps"] for row in tau["rows"]] == pytest.approx([41.0, 51.0, 61.0])
    assert [row["points"] for row in tau["rows"]] == [10, 10, 10]


def test_a_tau_file_without_agreement_or_a_corner_fails(tmp_path):
    from plmuller.char.corners import corners
    from plmuller.views.datasheet import DatasheetError, read_tau
    path = tmp_path / "kit.toml"
    path.write_text(mutex.tau_file(kit_results(agreed=False), "0123456789ab"))
    with pytest.raises(DatasheetError, match="disagree"):
        read_tau(path, [each.name for each in corners()])
    found = kit_results()
    found.pop(("mutex_1", "slow_1p08V_125C"))
    with pytest.raises(MutexError, match="no tau at slow_1p08V_125C"):
        mutex.tau_file(found, "0123456789ab")
    found = kit_results()
    found[("mutex_1", TYPICAL)].loads = (("G1", 10e-15),)
    with pytest.raises(MutexError, match="different loads"):
        mutex.tau_file(found, "0123456789ab")
