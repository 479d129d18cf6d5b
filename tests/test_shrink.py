"""The sizing loop's choices, limits, history and failures, on a model of a cell's figures."""

import json
import math

import pytest

from naplait import shrink, spice
from naplait.circuit import Size, SizingError, check_size

CELL = "npl_mux2_1"
SLOW, TYPICAL = "slow_1p08V_125C", "typ_1p20V_25C"
CORNERS = [TYPICAL, SLOW]
ROW = shrink.rows(CELL)[0]


class Model:
    """Delay falls as the widths grow and energy rises with them; each call to evaluate counts."""

    def __init__(self, delay_at_seed, seed, fail=(), stop_after=None, refuse=()):
        self.seed = seed
        self.scale = delay_at_seed / self.raw(seed)
        self.fail = set(fail)
        self.stop_after = stop_after
        self.refuse = set(refuse)
        self.calls = 0

    @staticmethod
    def raw(sizes):
        return sum(1 / size.w for size in sizes.values())

    def delay(self, sizes, corner):
        return self.scale * self.raw(sizes) * (1.0 if corner == SLOW else 0.7)

    def evaluate(self, cell, numbered, checks):
        self.calls += 1
        if self.stop_after is not None and self.calls > self.stop_after:
            raise KeyboardInterrupt
        found = []
        for number, candidate in numbered:
            outcome = shrink.Outcome(number, candidate.move, candidate.kind, candidate.sizes, sites=10)
            if candidate.move in self.fail:
                outcome.failure = "mux2 at slow: delay_ps never crossed"
            else:
                outcome.energy = sum(size.w for size in candidate.sizes.values())
                for row, corner in checks:
                    outcome.figures[f"{row.name}@{corner}"] = self.delay(candidate.sizes, corner)
            found.append(outcome)
        return found

    def complete(self, cell, outcome, checks):
        for row, corner in checks:
            outcome.figures[f"{row.name}@{corner}"] = self.delay(outcome.sizes, corner)

    def accepts(self, cell, outcome):
        return "drc: planted" if outcome.move in self.refuse else None

    def inputs(self, cell):
        return {"model": "1"}


def seed_sizes():
    return {group: Size(w=w) for group, w in
            (("sel_p", 0.5), ("sel_n", 0.75), ("nand1_p", 0.69), ("nand2_p", 0.98), ("nand_n", 0.96),
             ("out_p", 1.0), ("out_n", 0.96))}


def quiet(*_):
    pass


# Aims

def test_a_figure_at_98_5_percent_of_a_row_is_refused():
    assert not ROW.meets(0.985 * ROW.max)
    assert ROW.meets(0.969 * ROW.max)
    assert not ROW.meets(None)


def test_a_lower_bound_aims_above_it():
    row = shrink.Row("gain", "ac", "gain_db", min=50.0)
    assert not row.meets(50 * 1.02)
    assert row.meets(50 * 1.04)
    assert shrink.Row("sr_margin", "sr_ratio", "margin", min=1.2).aim == 1.25


def test_a_candidate_at_98_5_percent_is_not_chosen():
    current = shrink.Outcome(1, "seed", "seed", seed_sizes(), sites=10, energy=10.0,
                             figures={f"{ROW.name}@{SLOW}": 0.9 * ROW.max})
    near = shrink.Outcome(2, "near", "width", seed_sizes(), sites=10, energy=9.0,
                          figures={f"{ROW.name}@{SLOW}": 0.985 * ROW.max})
    assert shrink.shrinking_choice(current, [near], [(ROW, SLOW)]) == []


# Choices

def outcome(number, sites, energy, delay, kind="width"):
    return shrink.Outcome(number, f"move {number}", kind, seed_sizes(), sites=sites, energy=energy,
                          figures={f"{ROW.name}@{SLOW}": delay})


@pytest.mark.parametrize("order", [1, -1])
def test_the_move_that_saves_most_sites_wins_whatever_the_order(order):
    current = outcome(0, 10, 10.0, 150.0)
    fewer, cheaper = outcome(1, 9, 9.8, 160.0), outcome(2, 10, 7.0, 150.0)
    chosen = shrink.shrinking_choice(current, [fewer, cheaper][::order], [(ROW, SLOW)])
    assert [o.number for o in chosen] == [1, 2]


@pytest.mark.parametrize("order", [1, -1])
def test_at_equal_sites_the_move_that_saves_most_energy_wins(order):
    current = outcome(0, 10, 10.0, 150.0)
    small, large = outcome(1, 10, 9.5, 150.0), outcome(2, 10, 9.0, 150.0)
    assert shrink.shrinking_choice(current, [small, large][::order], [(ROW, SLOW)])[0].number == 2


def test_a_move_that_saves_nothing_is_not_chosen():
    current = outcome(0, 10, 10.0, 150.0)
    assert shrink.shrinking_choice(current, [outcome(1, 10, 10.0, 140.0), outcome(2, 11, 5.0, 140.0)],
                                   [(ROW, SLOW)]) == []


@pytest.mark.parametrize("order", [1, -1])
def test_upsizing_ranks_delay_gained_per_energy_added(order):
    current = outcome(0, 10, 10.0, 1.01 * ROW.max)
    steep = outcome(1, 10, 10.5, 0.98 * ROW.max)       # 0.03 of the aim for 0.5 fJ
    costly = outcome(2, 10, 12.0, 0.94 * ROW.max)      # 0.07 for 2 fJ
    chosen = shrink.upsizing_choice(current, [steep, costly][::order], [(ROW, SLOW)])
    assert [o.number for o in chosen] == [1, 2]


def test_upsizing_takes_no_move_without_a_gain():
    current = outcome(0, 10, 10.0, 1.01 * ROW.max)
    worse = outcome(1, 10, 9.0, 1.02 * ROW.max)
    column = outcome(2, 11, 12.0, 0.9 * ROW.max, kind="column")
    assert shrink.upsizing_choice(current, [worse], [(ROW, SLOW)]) == []
    assert [o.number for o in shrink.upsizing_choice(current, [worse, column], [(ROW, SLOW)])] == [2]


@pytest.mark.parametrize("order", [1, -1])
def test_column_moves_rank_by_gain_per_site(order):
    current = outcome(0, 8, 10.0, 1.01 * ROW.max)
    # shares of the aim won back: 0.041 for one site, 0.062 for two, 0.113 for three
    one = outcome(1, 9, 20.0, 0.97 * ROW.max, kind="column")
    two = outcome(2, 10, 11.0, 0.95 * ROW.max, kind="column")
    three = outcome(3, 11, 11.0, 0.90 * ROW.max, kind="column")
    chosen = shrink.upsizing_choice(current, [one, two, three][::order], [(ROW, SLOW)])
    assert [o.number for o in chosen] == [1, 3, 2]


class Fingers(Model):
    """Only the finger count of the AOI set moves the delay."""

    @staticmethod
    def raw(sizes):
        return 1 / sizes["aoi_p_in"].fingers + 0 * sum(size.w for size in sizes.values())


def test_a_column_is_added_only_when_no_width_move_is_taken(tmp_path):
    from naplait import cells
    xor2 = "npl_xor2_1"
    (single,) = shrink.column_candidates(xor2, cells.sizing(xor2), -1)
    model = Fingers(1.01 * shrink.rows(xor2)[0].max, single.sizes)
    history = shrink.History(tmp_path / "history.jsonl")
    result = shrink.run(xor2, single.sizes, model, history, CORNERS, limit=40, log=quiet)
    taken = result.accepted[1]
    assert taken.kind == "column" and taken.sizes["aoi_p_in"].fingers == 2
    first_round = [o for o in history.outcomes() if 1 < o.number <= taken.number]
    assert [o.kind for o in first_round][-1] == "column"
    assert {o.kind for o in first_round[:-1]} == {"width"}
    assert all(o.failure == "no gain" for o in first_round[:-1])


def test_a_width_move_that_adds_no_energy_ranks_first():
    current = outcome(0, 10, 10.0, 1.01 * ROW.max)
    free, steep = outcome(1, 10, 10.0, 1.0 * ROW.max), outcome(2, 10, 10.1, 0.9 * ROW.max)
    assert shrink.upsizing_choice(current, [steep, free], [(ROW, SLOW)])[0].number == 1


# Moves

def test_width_moves_stay_on_the_grid_and_never_pass_the_floor():
    moved = shrink.resized(Size(w=0.32), shrink.SHRINK, 1.24)
    assert moved.w == 0.30
    assert shrink.resized(Size(w=0.30), shrink.SHRINK, 1.24) is None
    assert shrink.resized(Size(w=1.2), shrink.GROW, 1.24).w == 1.24
    assert shrink.resized(Size(w=0.69), shrink.SHRINK, 1.24).w == 0.62
    for candidate in shrink.width_candidates(CELL, seed_sizes(), shrink.SHRINK):
        for group, size in candidate.sizes.items():
            check_size(group, size)


@pytest.mark.parametrize("width, words", [(0.25, "floor"), (0.503, "grid")])
def test_a_size_under_the_floor_or_off_the_grid_is_refused(width, words):
    with pytest.raises(SizingError, match=words):
        check_size("sel_p", Size(w=width))


def test_a_single_finger_seed_has_no_area_move():
    assert shrink.column_candidates(CELL, seed_sizes(), -1) == []


# The loop on the model

def test_a_seed_at_101_percent_of_the_row_is_upsized_until_it_meets_it(tmp_path):
    model = Model(1.01 * ROW.max, seed_sizes())
    history = shrink.History(tmp_path / "history.jsonl")
    result = shrink.run(CELL, seed_sizes(), model, history, CORNERS, limit=40, log=quiet)
    taken = result.accepted[1:]
    seed = seed_sizes()
    assert taken and taken[0].kind == "width"
    assert [group for group in seed if taken[0].sizes[group].w > seed[group].w] and \
        not [group for group in seed if taken[0].sizes[group].w < seed[group].w]
    assert not result.missed
    assert result.best.value(ROW, SLOW) <= ROW.aim


def test_a_seed_that_cannot_be_upsized_enough_names_the_missed_row(tmp_path):
    model = Model(3 * ROW.max, seed_sizes())
    result = shrink.run(CELL, seed_sizes(), model, shrink.History(tmp_path / "h.jsonl"), CORNERS,
                        limit=200, log=quiet)
    assert result.missed and result.missed[0].startswith("mux2_delay at ")


def test_the_evaluation_cap_holds(tmp_path):
    history = shrink.History(tmp_path / "history.jsonl")
    result = shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes()), history, CORNERS, limit=5,
                        log=quiet)
    assert result.evaluations == 5
    assert len(history.outcomes()) == 5


def test_a_circuit_failure_is_rejected_and_the_round_goes_on(tmp_path):
    first = shrink.width_candidates(CELL, seed_sizes(), shrink.SHRINK)[0].move
    model = Model(0.5 * ROW.max, seed_sizes(), fail={first})
    history = shrink.History(tmp_path / "history.jsonl")
    result = shrink.run(CELL, seed_sizes(), model, history, CORNERS, limit=20, log=quiet)
    failed = [o for o in history.outcomes() if o.move == first]
    assert failed[0].status == "rejected" and "never crossed" in failed[0].failure
    assert len(result.accepted) > 1


def test_a_candidate_that_fails_drc_is_not_taken(tmp_path):
    moves = [c.move for c in shrink.width_candidates(CELL, seed_sizes(), shrink.SHRINK)]
    model = Model(0.5 * ROW.max, seed_sizes(), refuse=set(moves))
    history = shrink.History(tmp_path / "history.jsonl")
    result = shrink.run(CELL, seed_sizes(), model, history, CORNERS, limit=20, log=quiet)
    assert len(result.accepted) == 1
    assert all(o.failure == "drc: planted" for o in history.outcomes() if o.status == "rejected")


def test_a_tool_failure_stops_the_run(tmp_path):
    class Broken(Model):
        def evaluate(self, cell, numbered, checks):
            if numbered[0][0] > 1:
                raise spice.SimulationError("build/shrink/x/0002/sim/deck.sp: ngspice: Error: garbled")
            return super().evaluate(cell, numbered, checks)
    with pytest.raises(spice.SimulationError, match="deck.sp"):
        shrink.run(CELL, seed_sizes(), Broken(0.5 * ROW.max, seed_sizes()),
                   shrink.History(tmp_path / "h.jsonl"), CORNERS, limit=20, log=quiet)


def test_an_interrupted_run_resumes_from_its_last_accepted_sizing(tmp_path):
    whole = shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes()),
                       shrink.History(tmp_path / "whole.jsonl"), CORNERS, limit=30, log=quiet)
    history = shrink.History(tmp_path / "cut.jsonl")
    with pytest.raises(KeyboardInterrupt):
        shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes(), stop_after=3), history, CORNERS,
                   limit=30, log=quiet)
    kept = history.outcomes()
    assert kept and kept[-1].status in ("accepted", "rejected")
    again = shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes()), history, CORNERS, limit=30,
                       log=quiet)
    assert again.best.sizes == whole.best.sizes
    assert again.evaluations == whole.evaluations


def test_a_garbled_history_stops_the_run(tmp_path):
    path = tmp_path / "history.jsonl"
    path.write_text(json.dumps({"move": "seed"})[:-3] + "\n")
    with pytest.raises(shrink.ShrinkError, match="line 1"):
        shrink.History(path).outcomes()


def test_the_sizing_file_says_who_wrote_it(tmp_path):
    path = tmp_path / f"{CELL}.toml"
    shrink.write_sizing(path, CELL, seed_sizes(), ["# Written by naplait shrink npl_mux2_1 (test)"],
                        {SLOW: {"mux2_delay": 150.0}})
    from naplait.circuit import read_sizing
    from naplait import cells
    assert path.read_text().startswith("# Written by naplait shrink")
    assert read_sizing(path, cells.circuit(CELL)) == seed_sizes()
    assert math.isclose(__import__("tomllib").loads(path.read_text())["figures"][SLOW]["mux2_delay"], 150.0)


def test_a_resumed_run_on_another_seed_is_refused(tmp_path):
    history = shrink.History(tmp_path / "cut.jsonl")
    with pytest.raises(KeyboardInterrupt):
        shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes(), stop_after=3), history, CORNERS,
                   limit=30, log=quiet)
    other = dict(seed_sizes(), out_p=Size(w=1.2))
    with pytest.raises(shrink.ShrinkError, match=r"seed changed\); start again with --fresh"):
        shrink.run(CELL, other, Model(0.5 * ROW.max, other), history, CORNERS, limit=30, log=quiet)


def test_a_round_cut_off_halfway_is_run_again(tmp_path):
    whole = shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes()),
                       shrink.History(tmp_path / "whole.jsonl"), CORNERS, limit=30, log=quiet)
    path = tmp_path / "cut.jsonl"
    lines = (tmp_path / "whole.jsonl").read_text().split("\n")
    marks = [index for index, line in enumerate(lines) if '"round"' in line]
    path.write_text("\n".join(lines[:marks[2] + 3]) + "\n")
    again = shrink.run(CELL, seed_sizes(), Model(0.5 * ROW.max, seed_sizes()), shrink.History(path), CORNERS,
                       limit=30, log=quiet)
    assert again.best.sizes == whole.best.sizes and again.evaluations == whole.evaluations


def test_every_rejected_candidate_says_why(tmp_path):
    history = shrink.History(tmp_path / "history.jsonl")
    shrink.run(CELL, seed_sizes(), Model(0.95 * ROW.max, seed_sizes()), history, CORNERS, limit=30, log=quiet)
    rejected = [o for o in history.outcomes() if o.status == "rejected"]
    assert rejected and all(o.failure for o in rejected)
    assert any("against an aim" in o.failure for o in rejected)


def test_a_figure_of_zero_or_less_is_a_tool_failure(tmp_path):
    evaluator = shrink.Evaluator.__new__(shrink.Evaluator)
    evaluator.workers = 1
    outcome = shrink.Outcome(1, "seed", "seed", seed_sizes())
    for value in (-3.0, 0.0):
        job = (outcome, [(f"{ROW.name}@{SLOW}", ROW.key)], tmp_path / "run", lambda value=value: {ROW.key: value})
        with pytest.raises(spice.SimulationError, match="deck.sp"):
            evaluator._simulate([job])
    with pytest.raises(spice.SimulationError, match="gave no delay_ps"):
        evaluator._simulate([(outcome, [(f"{ROW.name}@{SLOW}", ROW.key)], tmp_path / "run", lambda: {"other": 1.0})])


def test_a_share_may_be_zero_or_less_where_a_delay_may_not(tmp_path):
    evaluator = shrink.Evaluator.__new__(shrink.Evaluator)
    evaluator.workers = 1
    outcome = shrink.Outcome(1, "seed", "seed", seed_sizes())
    evaluator._simulate([(outcome, [("dff_tspc_glitch@slow", "q_glitch_pct"), ("dff_tspc_overhead@slow", "overhead_ps")],
                          tmp_path / "run", lambda: {"q_glitch_pct": -0.004, "overhead_ps": 301.5})])
    assert outcome.figures == {"dff_tspc_glitch@slow": -0.004, "dff_tspc_overhead@slow": 301.5}
    with pytest.raises(spice.SimulationError, match="overhead_ps is 0.0"):
        evaluator._simulate([(outcome, [("dff_tspc_glitch@slow", "q_glitch_pct"), ("dff_tspc_overhead@slow", "overhead_ps")],
                              tmp_path / "run", lambda: {"q_glitch_pct": 3.1, "overhead_ps": 0.0})])


def test_rows_of_one_bench_share_its_run_at_each_corner(tmp_path):
    from naplait import bench
    evaluator = shrink.Evaluator.__new__(shrink.Evaluator)
    evaluator.project = tmp_path
    deck = tmp_path / "dff_tspc.sp"
    deck.write_text("npl_dff_tspc_1 overhead and Q glitch\nx1 d clk q vdd vss npl_dff_tspc_1\n")
    evaluator.benches = {"dff_tspc": bench.Bench("dff_tspc", deck, "overhead")}
    outcome = shrink.Outcome(1, "seed", "seed", seed_sizes(), folder="candidate")
    targets = shrink.rows("npl_dff_tspc_1")
    assert [row.name for row in targets] == ["dff_tspc_overhead", "dff_tspc_glitch"]
    jobs = evaluator._runs("npl_dff_tspc_1", outcome, shrink.every(targets, CORNERS), with_energy=True)
    assert [[key for key, _ in wanted] for _, wanted, _, _ in jobs] == [
        *[[f"dff_tspc_overhead@{corner}", f"dff_tspc_glitch@{corner}"] for corner in CORNERS], ["energy"]]
    assert len({where for _, _, where, _ in jobs}) == len(jobs)


def test_the_width_check_tells_groups_of_one_width_apart(tmp_path):
    schematic = tmp_path / "schematic.spice"
    extracted = tmp_path / "extracted.spice"
    schematic.write_text("XM1 a CLK VDD VDD sg13_lv_pmos w=1.115u l=0.130u ng=1 m=1\n"
                         "XM2 b D VDD VDD sg13_lv_pmos w=1.240u l=0.130u ng=1 m=1\n")
    extracted.write_text("X0 a CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u\nX1 b D VDD VDD sg13_lv_pmos w=1.115u l=0.13u\n")
    with pytest.raises(shrink.ShrinkError, match="does not hold"):
        shrink.check_widths(extracted, schematic)
    extracted.write_text("X0 a CLK VDD VDD sg13_lv_pmos w=1.115u l=0.13u\nX1 b D VDD VDD sg13_lv_pmos w=1.24u l=0.13u\n")
    shrink.check_widths(extracted, schematic)
    extracted.write_text("X0 a CLK VDD VDD sg13_lv_pmos w=1.115u l=0.13u\nX1 b D VDD VDD sg13_lv_pmos w=1.24u\n")
    with pytest.raises(shrink.ShrinkError, match="unreadable device line"):
        shrink.check_widths(extracted, schematic)


def test_the_command_stops_with_a_message_on_a_garbled_history(tmp_path):
    from naplait import cli
    (tmp_path / CELL).mkdir()
    (tmp_path / CELL / "history.jsonl").write_text('{"move": "seed", \n')
    with pytest.raises(SystemExit, match="history.jsonl, line 1"):
        cli.main(["shrink", CELL, "--scratch", str(tmp_path)])


def test_the_command_takes_one_cell_and_a_positive_count(capsys):
    from naplait import cli
    with pytest.raises(SystemExit, match="exactly one cell"):
        cli.main(["shrink", CELL, "npl_xor2_1"])
    with pytest.raises(SystemExit):
        cli.main(["shrink", CELL, "--evaluations", "0"])
    assert "not a positive whole number" in capsys.readouterr().err
    assert cli.main(["shrink", "npl_nokit_1"]) == 2


def test_the_front_is_drawn_from_a_history_and_refuses_an_empty_one(tmp_path):
    from naplait import fronts
    history = shrink.History(tmp_path / "history.jsonl")
    shrink.run(CELL, seed_sizes(), Model(0.9 * ROW.max, seed_sizes()), history, CORNERS, limit=20, log=quiet)
    points = fronts.points(history.outcomes(), ROW, SLOW)
    assert {point[3] for point in points} == {"accepted", "rejected"}
    target = tmp_path / "front.png"
    assert fronts.main([CELL, "--history", str(history.path), "--output", str(target)]) == 0
    assert target.read_bytes()[:4] == b"\x89PNG"
    assert fronts.main([CELL, "--history", str(tmp_path / "none.jsonl"), "--output", str(target)]) == 1


def test_a_wrong_output_rejects_the_candidate_and_an_energy_set_up_error_stops_the_run(tmp_path):
    from naplait import energy

    def raising(error):
        def call():
            raise error
        return call
    evaluator = shrink.Evaluator.__new__(shrink.Evaluator)
    evaluator.workers = 1
    outcome = shrink.Outcome(1, "seed", "seed", seed_sizes())
    wrong = energy.WrongOutput("deck.sp: X is wrong or unsettled at 3 of 127 bits")
    evaluator._simulate([(outcome, [("energy", "energy_per_bit_fj")], tmp_path, raising(wrong))])
    assert outcome.failure.startswith("deck.sp: X is wrong") and outcome.energy is None
    with pytest.raises(energy.EnergyError, match="no subcircuit"):
        evaluator._simulate([(outcome, [("energy", "energy_per_bit_fj")], tmp_path,
                              raising(energy.EnergyError("netlist.spice defines no subcircuit npl_mux2_1")))])
