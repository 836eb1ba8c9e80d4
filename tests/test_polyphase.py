# ============================================================
#  test_polyphase.py   calculator against the Kitami tables
# ============================================================
import math
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
TABLE1   = FIXTURES / "kitami_table1.txt"
TABLE2   = FIXTURES / "kitami_table2.txt"
RIPPLE   = FIXTURES / "kitami_ripple.txt"
SCRIPT   = ROOT / "design" / "polyphase.py"
SECTIONS = ROOT / "blocks" / "arcpf" / "sections.csv"

sys.path.insert(0, str(ROOT / "design"))
import polyphase  # noqa: E402

# Table 2 holds the paper's 2 to 26 kohm at a 10 MHz centre, the project
# ten times the resistance at 1 MHz, which gives the same capacitances.
PAPER_F0_HZ   = 10e6
PROJECT_F0_HZ = 1e6


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------
#  Paper tables
# ------------------------------------------------------------
def test_table1_matches_paper():
    computed = polyphase.time_constants(6, 0.1)
    misses = []
    for k, (printed, values) in enumerate(zip(polyphase.read_table1(TABLE1), computed), 1):
        for name, text, value in zip(("tau_z", "tau_p"), printed, values):
            if not polyphase.agrees(text, value):
                misses.append(f"{name}{k} = {value:.7g} against {text}")
    assert not misses, "Table 1 mismatch: " + ", ".join(misses)


def test_ripple_matches_paper():
    printed = polyphase.read_ripple(RIPPLE)
    epsilon = polyphase.ripple_parameter(6, 0.1)
    computed = {
        "epsilon": epsilon,
        "ap_db":   polyphase.passband_db(epsilon),
        "as_db":   polyphase.stopband_db(epsilon),
    }
    misses = [f"{name} = {computed[name]:.7g} against {printed[name]}"
              for name in computed if not polyphase.agrees(printed[name], computed[name])]
    assert not misses, "Section 6.2 ripple mismatch: " + ", ".join(misses)


def test_table2_matches_paper():
    computed = polyphase.time_constants(6, 0.1)
    misses = []
    for k, ((r_text, cz_text, cp_text), (tau_z, tau_p)) in enumerate(
            zip(polyphase.read_table2(TABLE2), computed), 1):
        r_kohm = float(r_text)
        for name, text, tau in (("Cz", cz_text, tau_z), ("Cp", cp_text, tau_p)):
            value = polyphase.capacitance_pf(tau, PAPER_F0_HZ, r_kohm)
            if not polyphase.agrees(text, value):
                misses.append(f"{name}{k} = {value:.7g} pF against {text}")
    assert not misses, "Table 2 mismatch: " + ", ".join(misses)


def test_project_resistances_are_ten_times_table2():
    printed = [Decimal(r_text) for r_text, _, _ in polyphase.read_table2(TABLE2)]
    assert [Decimal(r) for r in polyphase.RESISTANCE_KOHM] == [10 * r for r in printed]


def test_project_sections_match_table2():
    rows = polyphase.section_rows(6, 0.1, PROJECT_F0_HZ)
    for row, (_, cz_text, cp_text) in zip(rows, polyphase.read_table2(TABLE2)):
        assert polyphase.agrees(cz_text, row["cz_pf"]), (row["section"], row["cz_pf"], cz_text)
        assert polyphase.agrees(cp_text, row["cp_pf"]), (row["section"], row["cp_pf"], cp_text)


def test_cz1_against_hand_value():
    # 0.112725 / (2 pi 1 MHz 20 kohm)
    cz1 = polyphase.section_rows(6, 0.1, PROJECT_F0_HZ)[0]["cz_pf"]
    assert polyphase.agrees("0.8970", cz1)


def test_fixtures_name_source_and_command():
    for path, part in ((TABLE1, "Table 1"), (TABLE2, "Table 2"), (RIPPLE, "Section 6.2")):
        header = [line for line in path.read_text(encoding="utf-8").splitlines()
                  if line.startswith("#")]
        assert header[0] == "# cut by: sh tests/fixtures/cut_tables.sh"
        assert any("Kitami paper on a very wideband active RC polyphase filter" in line
                   for line in header)
        assert any(part in line for line in header)


# ------------------------------------------------------------
#  One unit in the last printed digit
# ------------------------------------------------------------
@pytest.mark.parametrize("printed, offset, expected", [
    ("1.63794",  0.99e-5, True),
    ("1.63794", -0.99e-5, True),
    ("1.63794",  1.01e-5, False),
    ("1.63794", -1.01e-5, False),
    ("19.219",   0.99e-3, True),
    ("19.219",  -0.99e-3, True),
    ("19.219",   1.01e-3, False),
    ("19.219",  -1.01e-3, False),
    ("36.9",     0.099,   True),
    ("36.9",    -0.101,   False),
    ("20",       0.99,    True),
    ("20",      -1.01,    False),
])
def test_agrees_at_one_unit(printed, offset, expected):
    assert polyphase.agrees(printed, float(printed) + offset) is expected


def test_agrees_past_half_unit():
    assert polyphase.agrees("1.63794", 1.6379476)
    assert polyphase.agrees("0.89704", 0.8970346)


@pytest.mark.parametrize("printed", ["", "1.6 3", "1.63e0", "O.5", "0.112725,"])
def test_agrees_rejects_unprinted_text(printed):
    with pytest.raises(ValueError):
        polyphase.agrees(printed, 1.0)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_agrees_rejects_non_finite(value):
    with pytest.raises(ValueError):
        polyphase.agrees("1.0", value)


# ------------------------------------------------------------
#  Missing and garbled fixtures
# ------------------------------------------------------------
def garble(tmp_path, source, old, new):
    text = source.read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1), encoding="utf-8")
    return path


@pytest.mark.parametrize("reader", [polyphase.read_table1, polyphase.read_table2,
                                    polyphase.read_ripple])
def test_missing_fixture_fails(tmp_path, reader):
    with pytest.raises(FileNotFoundError):
        reader(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new, message", [
    ("0.610520", "0.61O520",                "not a number"),
    ("τz4 1.63794 τp4 1.6573\n", "",        "row 4 expected"),
    ("τz6 8.87117 τp6 19.219\n", "",        "5 table rows, 6 expected"),
    ("τz2 0.234759 τp2", "τz2 0.234759",    "unreadable table row"),
    ("Table 1 Normalized", "Table 1",       "caption"),
])
def test_garbled_table1_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        polyphase.read_table1(garble(tmp_path, TABLE1, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("Cp6 11.7649", "Cp6 11.76-49",         "not a number"),
    ("R3 6.0 Cz3 1.61945 Cp3 1.60057\n", "", "row 3 expected"),
    ("R2 4.0 Cz2", "R2 4.0 Cz3",            "row 2 expected"),
])
def test_garbled_table2_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        polyphase.read_table2(garble(tmp_path, TABLE2, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("0.01428", "O.01428",                  "not a number"),
    ("36.9 dB.", "36.9 dB",                 "not found"),
])
def test_garbled_ripple_fails(tmp_path, old, new, message):
    with pytest.raises(ValueError, match=message):
        polyphase.read_ripple(garble(tmp_path, RIPPLE, old, new))


# ------------------------------------------------------------
#  Section table
# ------------------------------------------------------------
def test_committed_sections_equal_fresh_computation():
    assert SECTIONS.read_text(encoding="utf-8") == polyphase.render_csv(6, 0.1, PROJECT_F0_HZ)


def test_command_writes_committed_table(tmp_path):
    out = tmp_path / "sections.csv"
    result = run("--out", str(out))
    assert result.returncode == 0, result.stderr
    assert out.read_text(encoding="utf-8") == SECTIONS.read_text(encoding="utf-8")


def test_sections_columns_and_order():
    lines = SECTIONS.read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith("# written by: python3 design/polyphase.py ")
    assert lines[2] == "section,position,r_kohm,cz_pf,cp_pf,fz_mhz,fp_mhz"
    rows = [line.split(",") for line in lines[3:]]
    assert [int(row[0]) for row in rows] == [1, 2, 3, 4, 5, 6]
    order = [int(row[0]) for row in sorted(rows, key=lambda row: int(row[1]))]
    assert order == [6, 1, 2, 3, 4, 5]


def test_summary_prints_ripple():
    result = run("--summary")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert polyphase.agrees("0.01428", float(figures["epsilon"]))
    assert polyphase.agrees("36.9", float(figures["as_db"]))
    assert polyphase.agrees("0.000886", float(figures["ap_db"]))


@pytest.mark.parametrize("arguments, message", [
    (["--n", "0"],   "--n 0"),
    (["--n", "-3"],  "--n -3"),
    (["--n", "7"],   "--n 7"),
    (["--x", "0"],   "--x 0.0"),
    (["--x", "1"],   "--x 1.0"),
    (["--x", "nan"], "--x nan"),
    (["--f0", "0"],  "--f0 0.0"),
])
def test_bad_argument_writes_nothing(tmp_path, arguments, message):
    out = tmp_path / "sections.csv"
    result = run(*arguments, "--out", str(out))
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_missing_folder_writes_nothing(tmp_path):
    out = tmp_path / "absent" / "sections.csv"
    result = run("--out", str(out))
    assert result.returncode != 0
    assert "does not exist" in result.stderr
    assert not out.parent.exists()
