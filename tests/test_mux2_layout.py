"""npl_mux2_1's plan at the widths where it stops holding."""

import pytest

from naplait import cells, layout
from naplait.circuit import Size

CELL = "npl_mux2_1"


@pytest.mark.parametrize("group", ["sel_p", "nand1_p"])
def test_a_pmos_under_the_raised_sb_contact_draws_to_0_92_and_no_further(group):
    seed = cells.sizing(CELL)
    circuit = cells.circuit(CELL)
    canvas = layout.draw(circuit, dict(seed, **{group: Size(w=0.92)}), cells.plan(CELL))
    assert canvas.width == layout.draw(circuit, seed, cells.plan(CELL)).width
    with pytest.raises(layout.PlanError, match="Cnt.e of sb's gate contact"):
        layout.draw(circuit, dict(seed, **{group: Size(w=0.925)}), cells.plan(CELL))


@pytest.mark.parametrize("group", ["sel_p", "sel_n", "nand1_p", "nand2_p", "nand_n", "out_p", "out_n"])
def test_every_group_draws_at_the_floor(group):
    seed = cells.sizing(CELL)
    layout.draw(cells.circuit(CELL), dict(seed, **{group: Size(w=0.30)}), cells.plan(CELL))
