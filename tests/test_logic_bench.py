import pytest

from unazca import logic_bench

CONTROLLER = """failed at 829520 ns: cycle 6: DOUT 1032, expected 1040
failed at 830520 ns: cycle 7: DOUT 1032, expected 1040
checks = 38059
failures = 2
unazca_ctrl_tb.sv:424: $finish called at 4434520000 (1ps)
"""

RESET = """TDEC is x just after reset falls
DRDY came 1 times in the frame that started as test mode ended
points = 9
reset_unknowns = 1
failures = 1
unazca_reset_tb.sv:81: $finish called at 27520000 (1ps)
"""


def test_known_output_gives_the_counts():
    assert logic_bench.figures([CONTROLLER, RESET]) == {"failures": 3, "reset_unknowns": 1}


def test_failures_of_both_benches_add_up():
    controller = CONTROLLER.replace("failures = 2", "failures = 0")
    assert logic_bench.figures([controller, RESET])["failures"] == 1
    reset = RESET.replace("failures = 1", "failures = 0")
    assert logic_bench.figures([CONTROLLER, reset])["failures"] == 2


def test_counts_are_not_swapped():
    controller = CONTROLLER.replace("failures = 2", "failures = 0")
    reset = RESET.replace("reset_unknowns = 1", "reset_unknowns = 3")
    assert logic_bench.figures([controller, reset]) == {"failures": 1, "reset_unknowns": 3}


def test_outputs_in_the_wrong_order_fail():
    with pytest.raises(ValueError):
        logic_bench.figures([RESET, CONTROLLER])


@pytest.mark.parametrize("text", [
    CONTROLLER.replace("failures = 2\n", ""),
    CONTROLLER.replace("failures = 2", "failures = two"),
    CONTROLLER.replace("failures = 2", "failures = -2"),
    CONTROLLER.replace("failures = 2", "failures = "),
    CONTROLLER + "failures = 0\n",
    CONTROLLER.replace("checks = 38059", "checks = 0"),
    CONTROLLER.replace("checks = 38059\n", ""),
    "FATAL: unazca_model.sv:150: tests/cases/model_ideal.params gives no seed\n" + CONTROLLER,
    "",
])
def test_missing_or_garbled_controller_output_fails(text):
    with pytest.raises(ValueError):
        logic_bench.figures([text, RESET])


@pytest.mark.parametrize("text", [
    RESET.replace("reset_unknowns = 1\n", ""),
    RESET.replace("reset_unknowns = 1", "reset_unknowns = 1.5"),
    RESET.replace("points = 9", "points = 0"),
    RESET.replace("failures = 1\n", ""),
    RESET.replace("failures = 1", "failures = one"),
    "VVP error: out of memory\n" + RESET,
])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(ValueError):
        logic_bench.figures([CONTROLLER, text])


def test_a_missing_bench_fails():
    with pytest.raises(ValueError):
        logic_bench.figures([CONTROLLER])
