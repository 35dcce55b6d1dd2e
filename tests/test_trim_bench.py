"""Known answers of the trim search bench."""

import math

import pytest

from measure import bench, trim_bench


def carrier(offset_i, offset_q, code_i=0, code_q=0, step=0.4e-3, gain=0.136, leak=0j):
    """Zero-input carrier of a modulator whose paths add in quadrature (Q lags I), offsets in volts."""
    return gain * (offset_i + code_i * step) - 1j * gain * (offset_q + code_q * step) + leak


def search(offset_i, offset_q, **keywords):
    code = trim_bench.PROBE_CODE
    return (carrier(offset_i, offset_q, **keywords), carrier(offset_i, offset_q, code, 0, **keywords),
            carrier(offset_i, offset_q, 0, code, **keywords))


def test_solved_codes_cancel_known_offsets_of_both_signs():
    print("offsets of +8.1 and -6.0 mV with a 0.4 mV step want codes -20 and +15")
    solution, applied, beyond = trim_bench.solve(*search(8.1e-3, -6.0e-3))
    assert (solution.code_i, solution.code_q) == (-20, 15) and applied == [-20, 15] and beyond == 0
    assert solution.exact_i == pytest.approx(-20.25)
    assert solution.exact_q == pytest.approx(15.0)


def test_paths_are_not_exchanged():
    print("an offset on Q alone is trimmed on Q alone")
    solution, applied, _ = trim_bench.solve(*search(0.0, 10e-3))
    assert (solution.code_i, solution.code_q) == (0, -25) and applied == [0, -25]


def test_leakage_residual_folds_into_the_codes():
    print("a residual carrier on the I axis moves the I code by its size in steps")
    solution, _, _ = trim_bench.solve(*search(0.0, 0.0, leak=0.136 * 2e-3))
    assert (solution.code_i, solution.code_q) == (-5, 0)


@pytest.mark.parametrize("offsets, solved, applied, beyond", [((30e-3, 0.0), (-75, 0), [-64, 0], 1),
                                                             ((-30e-3, 30e-3), (75, -75), [63, -64], 2),
                                                             ((-25.7e-3, 0.0), (64, 0), [63, 0], 1)])
def test_code_beyond_the_range_is_brought_in_and_counted(offsets, solved, applied, beyond):
    print(f"offsets of {offsets} V need codes {solved}, which the DAC's -64 to 63 cannot all reach")
    solution, found, count = trim_bench.solve(*search(*offsets))
    assert (solution.code_i, solution.code_q) == solved
    assert found == applied and count == beyond


def test_codes_beyond_the_range_are_printed():
    solution, _, beyond = trim_bench.solve(*search(30e-3, 0.0))
    found = trim_bench.figures(solution, beyond, carrier(30e-3, 0.0), 1e-4 + 0j, 0.136 + 0j)
    assert found["codes_beyond_range"] == 1 and found["code_i"] == -75


def test_leakage_figures_known():
    print("1 uV of trimmed carrier under 136 mV is 102.7 dBc")
    solution, _, beyond = trim_bench.solve(*search(8e-3, -8e-3))
    found = trim_bench.figures(solution, beyond, carrier(8e-3, -8e-3), 1e-6 + 0j, 0.136 + 0j)
    assert found["leakage_trimmed_dbc"] == pytest.approx(20 * math.log10(0.136 / 1e-6))
    assert found["leakage_untrimmed_dbc"] == pytest.approx(20 * math.log10(1 / math.hypot(8e-3, 8e-3)))
    assert (found["code_i"], found["code_q"]) == (-20, 20)


def test_zero_carrier_fails():
    solution, _, beyond = trim_bench.solve(*search(8e-3, -8e-3))
    with pytest.raises(bench.MeasureError, match="exactly zero"):
        trim_bench.figures(solution, beyond, carrier(8e-3, -8e-3), 0j, 0.136 + 0j)


def test_code_pins_sign_and_magnitude():
    print("code -37 is 1011011 in two's complement, code 5 is 0000101")
    found = trim_bench.code_parameters(-37, 5)
    assert [found[f"ti{bit}"] for bit in range(6, -1, -1)] == [1, 0, 1, 1, 0, 1, 1]
    assert [found[f"tq{bit}"] for bit in range(6, -1, -1)] == [0, 0, 0, 0, 1, 0, 1]
    assert list(found)[:7] == [f"ti{bit}" for bit in range(6, -1, -1)]


def test_search_runs_each_code_pair_from_its_own_operating_point():
    text = trim_bench.session("header.spice", "cells.spice", 3.0, [], "search", trim_bench.SEARCH)
    control = text.split(".control")[1]
    assert control.count("reset") == 2 and control.count("tran ") == 3
    assert control.index("alterparam ti5=1") < control.index("write search_i.raw")
    assert control.index("alterparam tq5=1") > control.index("write search_i.raw")
    assert control.index("alterparam ti5=0") > control.index("write search_i.raw")
    assert "{ti5*1.2}" in text and "xdut vcc 0 lo bbip bbin bbqp bbqn ifp ifn iref vddd en ti6" in text


def test_check_runs_zero_then_one_volt_on_i_with_the_offsets():
    text = trim_bench.session("header.spice", "cells.spice", 3.0, [], "check", trim_bench.check_settings(-20, 20))
    control = text.split(".control")[1]
    assert ".param drive=0.0" in text and ".param ti6=1" in text and ".param ti5=1" in text and ".param ti4=0" in text
    assert ".param tq6=0" in text and ".param tq4=1" in text
    assert control.index("write check_zero.raw") < control.index("alterparam drive=1.0") < control.index("write check_driven.raw")
    assert "vbip bip_source 0 {1.5+(0.008+drive)/2}" in text and "vbin bin_source 0 {1.5-(0.008+drive)/2}" in text
    assert "vbqp bqp_source 0 1.496" in text
