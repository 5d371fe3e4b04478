from pathlib import Path

import pytest

from litos import budget
from litos.budget import BudgetError

CASES = Path(__file__).resolve().parent / "cases"


def table(log="budget_run.log"):
    models, elements = budget.parse_listing((CASES / "budget_listing.txt").read_text())
    terms = budget.ground_terms(models, elements)
    vectors = list(dict.fromkeys(vector for _, vector, _ in terms))
    values = dict(zip(vectors, budget.term_values((CASES / log).read_text(), len(vectors), log)))
    cells = budget.core_cells((CASES / "budget_deck.sp").read_text())
    return budget.tabulate(terms, [values[vector] for _, vector, _ in terms], cells)


def test_known_answer():
    lines, totals = table()
    found = {(block, branch): current for block, branch, _, current in lines}
    assert found[("litos_bias", "IBIAS diode")] == pytest.approx(5.000002, abs=1e-9)
    assert found[("litos_erramp", "amplifier tail, through the mirror")] == pytest.approx(46.500001, abs=1e-9)

    # both ends of an rppd unit, and a PMOS drain, on ground
    assert found[("litos_bias", "VIN-ok detector, VIN divider string")] == pytest.approx(1.157, abs=1e-9)
    assert found[("litos_bias", "VIN-ok detector, REF threshold divider on VLOGIC")] == pytest.approx(1.686, abs=1e-9)
    assert found[("litos_divider", "divider")] == pytest.approx(0.0, abs=1e-12)
    assert found[("litos_pgood", "rest")] == pytest.approx(2.0, abs=1e-9)

    assert found[("bench", "kit buffers on VLOGIC")] == pytest.approx(7.001e-4, abs=1e-9)
    assert found[("bench", "output capacitor, still charging")] == pytest.approx(0.01, abs=1e-9)
    assert ("litos_erramp", "second stage load") not in found

    by_block = {block: current for block, _, current in totals}
    assert by_block["litos_pgood"] == pytest.approx(2.0, abs=1e-9)
    assert by_block["litos_pass"] == 0.0
    assert sum(by_block.values()) == pytest.approx(sum(found.values()), abs=1e-9)
    assert sum(found.values()) == pytest.approx(56.3537, abs=1e-3)


def test_new_block_keeps_its_own_lines():
    lines, _ = table()
    blocks = [block for block, *_ in lines]
    assert "litos_pgood" in blocks
    assert blocks[-1] == "bench"
    assert "litos_pgood" in budget.render(lines, [], 56.35, 56.35)


def test_sum_off_the_bench_fails_in_both_directions():
    budget.check(56.35, 57.9)
    budget.check(57.9, 56.35)
    with pytest.raises(BudgetError, match="apart"):
        budget.check(56.35, 58.5)
    with pytest.raises(BudgetError, match="apart"):
        budget.check(58.5, 56.35)
    with pytest.raises(BudgetError):
        budget.check(float("nan"), 56.35)


def test_missing_value_fails():
    with pytest.raises(BudgetError, match="term_7"):
        table("budget_run_missing.log")


def test_garbled_value_fails():
    with pytest.raises(BudgetError, match="unreadable term_4"):
        table("budget_run_garbled.log")


def test_bench_figure():
    assert budget.figure((CASES / "budget_run.log").read_text(), "iq_ua", "log") == pytest.approx(56.3537)
    with pytest.raises(BudgetError, match="2 times"):
        budget.figure((CASES / "budget_run_twice.log").read_text(), "iq_ua", "log")
    with pytest.raises(BudgetError, match="printed no iq_ua"):
        budget.figure((CASES / "budget_deck.sp").read_text(), "iq_ua", "log")


@pytest.mark.parametrize("name", ["budget_listing_diode.txt", "budget_listing_varactor.txt"])
def test_unread_element_on_ground_fails(name):
    models, elements = budget.parse_listing((CASES / name).read_text())
    with pytest.raises(BudgetError, match="not read|no terminal currents"):
        budget.ground_terms(models, elements)


def test_empty_listing_fails():
    with pytest.raises(BudgetError, match="no element"):
        budget.parse_listing((CASES / "budget_deck.sp").read_text())


def test_control_saves_before_the_run_and_averages_over_the_bench_window():
    deck = (CASES / "budget_deck.sp").read_text()
    circuit, control = budget.split_deck(deck)
    assert "litos_core" in circuit and ".control" not in circuit
    terms = [("cload", "@cload[i]", 1), ("c.xcore.cwgate", "@c.xcore.cwgate[i]", 1), ("cload", "@cload[i]", -1)]
    text, vectors = budget.budget_control(control, terms)
    assert vectors == ["@cload[i]", "@c.xcore.cwgate[i]"]
    assert text.index("save @cload[i]") < text.index("tran 10n 148u")
    assert "meas tran term_1 avg trace_1 from=128u to=148u" in text
    with pytest.raises(BudgetError, match="ground_a"):
        budget.budget_control(control.replace("ground_a", "ground_b"), terms)


def test_cells_of_the_core():
    cells = budget.core_cells((CASES / "budget_deck.sp").read_text())
    assert cells["xpg"] == "litos_pgood"
    assert cells["xamp"] == "litos_erramp"
    assert "cwgate" not in cells
    with pytest.raises(BudgetError, match="no litos_core"):
        budget.core_cells((CASES / "budget_listing.txt").read_text())
