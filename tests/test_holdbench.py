import pytest

from novtap import holdbench
from novtap.cellbench import BenchError
from novtap.design import ROOT
from novtap.holdbench import Case

CASES = ROOT / "tests" / "cases"


def sample():
    return (CASES / "hold_run.txt").read_text()


def case(k, idle=99.9, final=99.0, peak=1.0):
    return (f"vcn_{k} = 9.500000e-01\nstop_ps_{k} = 4.000000e+01\noutb_idle_pct_{k} = {idle:e}\n"
            f"outb_final_pct_{k} = {final:e}\nout_peak_pct_{k} = {peak:e}\n")


# parsing

def test_parse_log_among_ngspice_lines():
    cases = holdbench.parse_cases(sample())
    assert [c.vcn for c in cases] == [0.95, 0.85, 0.95]
    assert [c.stop for c in cases] == [40.0, 40.0, 80.0]
    assert [c.fired for c in cases] == [False, False, True]
    assert cases[1].outb_idle == 99.998870512


def test_worst_cases_of_the_case_log():
    assert holdbench.worst_cases(holdbench.parse_cases(sample())) == {
        "outb_idle_pct": 99.998870512,
        "outb_final_pct": 98.973999953,
        "unfired_cases": 2,
    }


def test_no_cases_fails():
    with pytest.raises(BenchError, match="no hold cases"):
        holdbench.parse_cases("No. of Data Rows : 1\noutb_idle_pct = 9.99e+01\n")


def test_case_gap_fails():
    with pytest.raises(BenchError, match="without gaps, found 1, 3"):
        holdbench.parse_cases(case(1) + case(3))


def test_case_zero_fails():
    with pytest.raises(BenchError, match="without gaps, found 0, 1"):
        holdbench.parse_cases(case(0) + case(1))


def test_missing_figure_fails():
    text = sample().replace("stop_ps_2 = 4.0000000000e+01\n", "")
    with pytest.raises(BenchError, match="stop_ps_2 missing"):
        holdbench.parse_cases(text)


@pytest.mark.parametrize("value", ["9.8x9e+01", "nan", "", "9.89e+01 at= 1.0e-08"])
def test_garbled_number_fails(value):
    text = sample().replace("outb_final_pct_1 = 9.8973999953e+01", f"outb_final_pct_1 = {value}")
    with pytest.raises(BenchError, match="is not 'outb_final_pct_1 = number'"):
        holdbench.parse_cases(text)


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="out_peak_pct_1 is printed twice"):
        holdbench.parse_cases(case(1) + "out_peak_pct_1 = 2.0e+00\n")


def test_leading_zero_case_printed_twice_fails():
    with pytest.raises(BenchError, match="out_peak_pct_1 is printed twice"):
        holdbench.parse_cases(case(1) + "out_peak_pct_01 = 2.0e+00\n")


# worst cases

@pytest.mark.parametrize("order", [1, -1])
def test_least_idle_and_final(order):
    cases = [Case(0.95, 40.0, 99.5, 97.0, 1.0), Case(0.95, 60.0, 98.0, 99.0, 1.0),
             Case(0.85, 40.0, 99.9, 96.5, 1.0)][::order]
    assert holdbench.outb_idle(cases) == 98.0
    assert holdbench.outb_final(cases) == 96.5


def test_fired_just_above_half_supply():
    assert holdbench.unfired(holdbench.parse_cases(case(1, peak=50.0) + case(2, peak=50.01))) == 1


def test_every_case_fired_counts_none():
    cases = holdbench.parse_cases(case(1, peak=50.01) + case(2, peak=94.0))
    assert holdbench.worst_cases(cases)["unfired_cases"] == 0
