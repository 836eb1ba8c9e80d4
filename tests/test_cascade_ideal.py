# ============================================================
#  test_cascade_ideal.py   ideal cascade against the calculator
# ============================================================
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
import polyphase  # noqa: E402
from sections_param import read_sections, write_params  # noqa: E402

DECK = os.path.join(ROOT, "benches", "cascade_ideal.sp")
SECTIONS = os.path.join(ROOT, "blocks", "arcpf", "sections.csv")
FIGURE = re.compile(r"^(irr_full_db|ripple_db)_(nominal|one_cp6|all_cp6) = (\S+)$")
VARIANTS = ("nominal", "one_cp6", "all_cp6")

# DR-1 margins: the nominal cascade and the all-four case sit on the
# calculator's As, and a single doubled Cp6 must lose more than 10 dB.
AGREEMENT_DB = 0.1
FAR_BELOW_DB = 20.0


# ------------------------------------------------------------
#  Product code of the comparison
# ------------------------------------------------------------
def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[(match.group(1), match.group(2))] = float(match.group(3))
    missing = [(name, variant) for name in ("irr_full_db", "ripple_db") for variant in VARIANTS
               if (name, variant) not in figures]
    if missing:
        raise ValueError(f"the deck printed no figure for {missing}")
    return figures


def within(measured, reference, tolerance):
    return abs(measured - reference) <= tolerance


def run_deck(folder, sections=SECTIONS):
    shutil.copy(DECK, folder)
    write_params(read_sections(sections), os.path.join(folder, "sections.param"))
    result = subprocess.run(["ngspice", "-b", "cascade_ideal.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exit {result.returncode}: {result.stderr[-400:]}")
    return parse_figures(result.stdout)


# ------------------------------------------------------------
#  The cascade
# ------------------------------------------------------------
@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return run_deck(str(tmp_path_factory.mktemp("cascade")))


@pytest.fixture(scope="module")
def stopband_db():
    return polyphase.stopband_db(polyphase.ripple_parameter(6, 0.1))


def test_nominal_matches_calculator(figures, stopband_db):
    assert within(figures[("irr_full_db", "nominal")], stopband_db, AGREEMENT_DB)


def test_one_doubled_cp6_falls_far_below(figures):
    assert figures[("irr_full_db", "one_cp6")] < FAR_BELOW_DB


def test_all_doubled_cp6_keeps_rejection(figures, stopband_db):
    assert within(figures[("irr_full_db", "all_cp6")], stopband_db, AGREEMENT_DB)


def test_all_doubled_cp6_tilts_passband(figures):
    assert figures[("ripple_db", "all_cp6")] > 10 * figures[("ripple_db", "nominal")]


def test_hand_value_of_stopband():
    epsilon = 0.01428
    assert math.isclose(10 * math.log10(1 + 1 / epsilon**2), 36.90, abs_tol=0.01)


# ------------------------------------------------------------
#  The comparison itself
# ------------------------------------------------------------
@pytest.mark.parametrize("measured, reference", [(36.999, 36.9), (36.9, 36.999), (36.801, 36.9), (36.9, 36.801)])
def test_within_just_inside(measured, reference):
    assert within(measured, reference, AGREEMENT_DB)


@pytest.mark.parametrize("measured, reference", [(37.001, 36.9), (36.9, 37.001), (36.799, 36.9), (36.9, 36.799)])
def test_within_just_outside(measured, reference):
    assert not within(measured, reference, AGREEMENT_DB)


def test_missing_figure_fails():
    text = "irr_full_db_nominal = 36.9\nripple_db_nominal = 0.001\n"
    with pytest.raises(ValueError):
        parse_figures(text)


def test_garbled_sections_fail(tmp_path):
    bad = tmp_path / "sections.csv"
    bad.write_text("# header\nsection,position,r_kohm,cz_pf,cp_pf\n1,2,20,abc,0.41\n")
    with pytest.raises(ValueError):
        read_sections(str(bad))


def test_missing_section_fails(tmp_path):
    short = tmp_path / "sections.csv"
    short.write_text("section,position,r_kohm,cz_pf,cp_pf\n1,2,20,0.9,0.41\n")
    with pytest.raises(ValueError):
        read_sections(str(short))


def test_missing_sections_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_sections(str(tmp_path / "none.csv"))
