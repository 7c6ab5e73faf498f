import pytest

from dawnquad.deck import BenchError
from dawnquad.logic import figures

OUTPUT = """case start_240mhz
  ok   band is the nearest at vsearch (9)
  FAIL no retry
failures = 3
cases = 18
"""


def test_figures_known_answer():
    assert figures(OUTPUT, ("failures", "cases")) == {"failures": 3, "cases": 18}


def test_figures_order_does_not_matter():
    swapped = "cases = 18\nfailures = 3\n"
    assert figures(swapped, ("failures", "cases")) == {"failures": 3, "cases": 18}


def test_figures_ignores_other_lines():
    assert figures("reset_unknowns = 0\nnoise = 7\n", ("reset_unknowns",)) == {"reset_unknowns": 0}


def test_missing_figure_fails():
    truncated = OUTPUT.replace("cases = 18\n", "")
    with pytest.raises(BenchError, match="cases"):
        figures(truncated, ("failures", "cases"))


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="not a count"):
        figures("failures = 3x\ncases = 18\n", ("failures", "cases"))


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="twice"):
        figures(OUTPUT + "failures = 0\n", ("failures", "cases"))
