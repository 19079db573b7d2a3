"""Keeper figures of the hold bench, worst over its cases."""

import re
from dataclasses import dataclass

from .cellbench import BenchError, numbered, read_figures

FIRED_PCT = 50.0
CASE_FIGURES = ("vcn", "stop_ps", "outb_idle_pct", "outb_final_pct", "out_peak_pct")
HOLD_FIGURES = re.compile(rf"(?:{'|'.join(CASE_FIGURES)})_\d+")


@dataclass
class Case:
    vcn: float
    stop: float
    outb_idle: float
    outb_final: float
    out_peak: float

    @property
    def fired(self):
        return self.out_peak > FIRED_PCT


def parse_cases(text, source="bench output"):
    groups = numbered(read_figures(text, source, HOLD_FIGURES), CASE_FIGURES, source)
    if not groups:
        raise BenchError(f"{source}: no hold cases")
    if sorted(groups) != list(range(1, len(groups) + 1)):
        found = ", ".join(str(k) for k in sorted(groups))
        raise BenchError(f"{source}: cases must be numbered 1..k without gaps, found {found}")

    cases = []
    for k in sorted(groups):
        missing = [name for name in CASE_FIGURES if name not in groups[k]]
        if missing:
            raise BenchError(f"{source}: {missing[0]}_{k} missing")
        cases.append(Case(*(groups[k][name] for name in CASE_FIGURES)))
    return cases


# worst cases over the cases of one run

def outb_idle(cases):
    return min(case.outb_idle for case in cases)


def outb_final(cases):
    return min(case.outb_final for case in cases)


def unfired(cases):
    return sum(1 for case in cases if not case.fired)


def worst_cases(cases):
    if not cases:
        raise BenchError("no hold cases")
    return {
        "outb_idle_pct": outb_idle(cases),
        "outb_final_pct": outb_final(cases),
        "unfired_cases": unfired(cases),
    }
